Design review table
===================

The regulator
-------------

The regulator is the supply of the always-on wake-up receiver. It is a
coarse-fine, react-then-write digital LDO that holds VOUT at VREF through a
bank of PMOS power switches fed from VIN. A fine loop of 32 unary switches
steps once per CLK period while VOUT is in the dead zone between VREFL and
VREFH. A coarse loop of 16 switches, each 32 fine units strong, takes the
large errors. When VOUT falls below VREFL, the continuous-time comparator
(ctcomp) pulls EN_T low and the TSPC latches turn coarse switches on one after
another without waiting for CLK. Once VOUT is back above VREFL, the latch code
is written into the coarse DFFs, which then drive the switches again.
ortdroopsizer sizes, characterises and signs off this circuit, SKY130 first.

What the table is for
---------------------

The plan was taken through a design review before any block was drawn, and a
second review followed. This page lists every serious finding and every case
of the second review. For each you find what goes wrong, the rule that the
affected block must follow, and the test or run that closes it. You use it to
see which parts are still open, and to check that a block you build follows
its rules. The findings themselves are stated in the design review of the
regulator plan, section Serious findings, and the plan they change is
ortdroopsizer architecture.

Figures in the failing cases are the design review's estimates from
behavioural loop models and small ngspice runs on the kit. No
transistor-level run of a comparator, latch or tile stands behind them, and
each is replaced by the project's own run when its part exists. Each figure
of the loop model in the last column names the run of ortdroopsizer loop that
made it. That command runs the project's closed-loop behavioural model, so no
transistor-level run stands behind its figures either. Run 1 models the plan
as written, and run 7 models the accepted design.

What this release builds
------------------------

This release builds the clocked comparator, a double-tail latch, through the
whole chain. Its schematic is rendered from a Jinja2 template and its layout is
drawn in Magic.
The offset bench benches/sky130/offset.sp measures each mismatch sample and
carries a second ramp method. The signoff command judges offset_sigma and
offset_spread over 40 mismatch samples, runs DRC, LVS and extraction, and
applies the planted fault 'strong-arm input 20% narrow'. The package
skeleton, the kit table, the device data and the batch ngspice engine are
built too.

This release also builds the closed-loop behavioural model of the regulator,
which you run with ortdroopsizer loop, and the SKY130 switch tables from
which it takes the current of the power switches. The control rules and the
remedy that the model accepted, and the targets that it sets for the next
blocks, are given in Control rules of the regulator. Apart from the model
runs and the CI step times of finding 9, no part named below is built yet.

Serious findings
----------------

Severity is high when a binding row of the specification fails, or a planted
fault slips through, at a condition inside the operating range. It is medium
when only a stretch row or the CI time suffers.

.. list-table:: Serious findings of the design review
   :header-rows: 1
   :widths: 4 28 16 30 22

   * - No.
     - Failing case
     - Severity
     - Fix adopted
     - Test or run that covers it
   * - 1
     - The switch gates reach the latches through EN_TRI and standard cells.
       At slow_cold that hand-over takes 8 ns to 24 ns, and the undershoot
       grows well past its limit.
     - High. Breaks the binding undershoot row at slow_cold.
     - An lvt select gate in the tri_selector gives the gate to the latch
       whenever EN_T or EN_TRI is low. The hand-off delay enters the
       undershoot equation and load_step prints it. Case 1 of the second
       review changes how the latches are loaded.
     - Partly. The flag of EN_TRI is a pair of lvt NAND gates in each
       tri_selector, and the selector's latch side pulls its gate down
       without waiting for it. The signoff bench tspc_chain prints the
       hand-off from EN_T to the first new gate at every corner, 0.550 ns
       at slow_cold on the extracted layout against 0.5 ns (signoff run;
       doc/tspc_latch.rst). Not built yet: load_step at slow_cold with the
       control at transistor level, then the undershoot row.
   * - 2
     - At the fast corner one fine unit is so strong that adjacent codes at
       light load settle further apart than VREF is from VREFL. The droop
       path fires in steady state, adds a coarse unit several times the
       load, and the two loops lock into a cycle.
     - High. Breaks the binding vout_error_light row at fast_hot and the
       stretch row async_events.
     - The control rules and the remedy are settled in the closed-loop model
       first. The fine register acts within the decision's CLK period. The
       remedy is accepted only when it gives no droop event in steady state
       at any corner and load.
     - Partly. Run 1 of ortdroopsizer loop reproduces the finding with the
       plan as written. Over the light-load sweep it gives 12 steady-state
       droop events at fast_hot and 12 at fast_cold, with mean errors up to
       +130.5 mV and +131.8 mV. Run 7 of ortdroopsizer loop gives no
       steady-state droop event over the light-load sweep from 0.190 mA to
       0.210 mA in 2 µA steps at any of its five corners, and its worst mean
       error is −1.8 mV at fast_hot. In run 7 a gate-low level of the switches
       holds a fine unit at 8 µA or less, and the model takes that level as
       tracking exactly. Not built yet: the circuit that makes the gate-low
       level, then async_events and vout_error_light of load_step at every
       corner.
   * - 3
     - After a release from 2 mA to the light load, both codes step down to
       zero because one coarse unit exceeds the load. The droop path then
       overruns and the cycle repeats.
     - High. Breaks the binding vout_error_light row at tt and fast_hot.
     - The fine code is held while the coarse loop steps down, and the bank
       never steps below the load. The chain's overrun is bounded as in
       finding 2. load_step includes the release, and vout_error_light takes
       the worse of the light windows before the step and after the release.
     - Partly. Run 1 of ortdroopsizer loop reproduces the finding. After the
       release the mean errors are +86.7 mV at tt, +70.1 mV at fast_hot and
       +144.1 mV at fast_cold, with droop events in the settled windows. Run 7
       of ortdroopsizer loop holds the fine code during the coarse step-down
       and stops the coarse code at the floor. Its mean errors after the
       release are +4.4 mV at tt, +20.8 mV at slow_cold, +6.7 mV at fast_hot,
       +5.0 mV at fast_cold and +22.4 mV at tt and 0.95 V, with no droop
       event after the settling time. At slow_cold and at tt and 0.95 V the
       window after the release does not meet the settle condition within its
       3 µs. Not built yet: the release in load_step at transistor level,
       then the vout_error_light row.
   * - 4
     - The inverted-CLK fault only moves the write-back to the next CLK rise,
       so all four write-back cases still pass. A criterion on the fine code
       could fail a correct design, and the fault's form is not one signoff
       accepts.
     - High. The planted fault is missed, and the binding writeback rows can
       fail a correct design.
     - A case passes when the first CLK_1 edge comes within 40 ns of t2, the
       DFF code right after it equals the latch code frozen at t2, and EN_TRI
       is back within one CLK period plus 40 ns. The ll and hl recoveries sit
       about 10 ns after a CLK fall. The fine-code criterion is dropped. The
       fault has two entries, spec:writeback_ll and spec:writeback_hl.
     - Not built yet: the writeback bench on a clean copy at all three
       corners, and signoff faults with both entries.
   * - 5
     - After a recovery in CLK low, the coarse register moves on the falling
       CLK edge and the fine register on the rising one. A carry then leaves
       the bank one unit short for half a period, and a droop event follows.
       The carry in the plan also left the total unchanged.
     - Medium. Adds droop events to the stretch row async_events.
     - After t3 the generator returns CLK_1 to the CLK branch while both
       branches are low, so both registers share the rising CLK edge. A carry
       takes (c, 32) to (c + 1, 1) and a borrow takes (c, 0) to (c − 1, 31).
       Case 6 of the second review gives the rule for the carry.
     - Partly. In run 7 of ortdroopsizer loop both registers take one shared
       edge with the carry and the borrow of this row. Its slow ramps cross a
       coarse boundary in both directions at every corner with no move larger
       than one fine unit per decision and no droop event. Under the
       accepted rules a decision above VREFH moves the total by a coarse unit,
       or by two fine units at the floor, so the unit test's criterion holds
       for decisions in the dead zone. Not built yet: the Icarus unit test,
       and the d_cosim run of the ll case followed by the ramp.
   * - 6
     - The start code was the typical light-load code. At the Monte Carlo
       condition it carries only part of the load, so every sample is
       measured inside a start-up transient. The reset values of EN_TRI and
       the generator were undefined.
     - High. Breaks the binding mc_yield row.
     - Reset sets EN_TRI and clears the generator and the one-shot. The start
       code carries the light load in the weakest case (ss, 0 °C, 0.95 V) and
       is a Verilog parameter set from design/KIT/. Every bench waits for a
       settle condition, and bench lengths come from the loop model.
     - Partly. In run 7 of ortdroopsizer loop the start code is total 44
       (coarse 1, fine 12), the lowest code that carries 0.2 mA at VREF at
       slow_cold. VOUT at release lies 0.7 mV above VREF at slow_cold and
       10.7 mV above at tt and 0.95 V, and at both it stays within ±25 mV
       from the start with no droop event. At fast_hot it lies 78.0 mV
       above, one droop event follows during the walk-down, and VOUT stays
       within ±25 mV from 2.75 µs on.
       The model starts at the equilibrium of the start code with reset
       already released. Not built yet: the reset logic, the start code as a
       Verilog parameter, and the start-up run at transistor level.
   * - 7
     - A dfxtp_1 at the slow corner writes on a 10 ns clock pulse and not on
       an 8 ns one. A recovery shortly before a CLK edge gives a CLK_1 pulse
       near that threshold, so some coarse DFFs write and others do not.
     - High. Leaves a wrong coarse code and breaks the binding writeback rows
       at slow_cold.
     - No CLK_1 pulse may be shorter than twice the slow-corner minimum for
       any t2. If the generator runs from a delayed copy of CLK, the carry
       follows the rule of case 6 of the second review.
     - Partly, in the model only. Run 7 of ortdroopsizer loop runs the
       CLK_1 branches from CLK delayed by 20 ns at slow_cold, and both edges
       of CLK_1 pass the same gate, so the shortest CLK_1 pulse is 20 ns. It
       writes 20 ns as the generator's target. A unit test of the model
       places t2 every 0.1 ns over a whole period and finds no pulse shorter
       than the delay. The model records each pulse of its cases but does not
       judge it. Not built yet: the sweep of t2 in 1 ns steps from 20 ns before
       to 2 ns after each CLK edge at slow_cold at transistor level, with the
       select flip-flop preset both ways, recorded outside CI.
   * - 8
     - An off minimum pfet_01v8_lvt leaks enough at the fast corner that a
       bare TSPC storage node loses its level in tens of nanoseconds, while
       the latch outputs drive the switch gates.
     - High. Breaks the binding tspc_hold row at fast_hot.
     - Each storage node has a weak keeper, sized together with t_bit at the
       slow corner. Off current at the fast corner is part of the device
       table.
     - Closed for the latch. The keeper is on while the flag is clear, and
       the tspc_hold row holds at every corner on the extracted layout: both
       held levels stay in their band for the whole 984.8 ns window, at most
       23.9 mV from their rail (signoff run). Without its keeper the low
       level rises through the middle half of its band in about 1.2 ns at
       fast_hot (run 14 of the chain benches), within 20% of the hand
       figure from its capacitance and the leakage of the off chain device.
   * - 9
     - CI did not finish within its hour. The plan simulated the whole tile
       for about 98 µs per run, and the spec and fault steps alone took most
       of the hour.
     - Medium. Breaks the CI time, not the circuit.
     - The four write-back cases run in one bench per corner. mc_step is kept
       short, and case 5 of the second review sets its length. Every bench
       has an explicit maximum step. On one core an extracted mc_step run
       takes at most 30 s, and a load_step or writeback run at most 60 s.
       The first extracted tile is timed under taskset -c 0,1 and the CI
       table is redone from it.
     - Partly. .ci/run prints the time of each CI step, and the closing note
       of this release gives the times measured on this machine and under
       taskset -c 0,1. Not built yet: the timing of the first extracted tile,
       and a whole signoff run within 60 minutes.

Cases of the second review
--------------------------

Each case below held for the plan as it stood at the second review. This was
found by reading the plan, and nothing was simulated for these cases at that
time. The second review suggested one fix for each case, which is one way
only. The rule column gives the rule that the affected block must follow when
it is built, as the plan now states it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 10 34 22

   * - No.
     - Case
     - Holds for the plan
     - Rule when the block is built
     - Tracked in
   * - 1
     - The TSPC latches can never return to 0. After power-up the chain runs
       until all 16 are on, and the keepers hold that state. A later droop
       then applies all 16 coarse switches at once.
     - Yes, by reading
     - While the DFFs own the gates, each latch is loaded from its DFF bit
       with the chain input blocked. The latches are held from t2 until the
       write-back ends, and reset clears them. load_step gets a second,
       smaller step.
     - Partly. In run 7 of ortdroopsizer loop the latches track their DFF
       bits while EN_TRI is set, so every droop starts from the code that
       drives the switches. The TSPC latch copies its DFF bit while the flag
       is set, and the signoff row tspc_return_to_zero holds at every
       corner on the extracted layout: the gates follow the DFF code up to 6
       and down to 2, and the next droop starts at gate 2. The row
       tspc_keep holds the code frozen at a recovery until a t3 edge 30 ns
       after the write-back (signoff run). A latch stand-in that never
       clears gives rtz_ok = 0 in tests/test_chain_benches.py. Not built
       yet: the pending load_step and writeback rows of the tile.
   * - 2
     - The one-shot keeps EN_T from reopening the latches for up to a CLK
       period after each recovery. A second step in that window, such as
       0.3 mA to 2 mA 10 ns after a recovery, finds the droop path blocked
       and undershoots far past the limit.
     - Yes, by reading
     - EN_T may reopen the latches at any time. A write-back that a new droop
       interrupts is discarded and repeated after the last recovery. The
       load-step bench places a step just after a recovery.
     - Partly. Run 7 of ortdroopsizer loop has two such cases. The case
       second_step places a further 0.1 mA, from 1.9 mA to 2 mA, 10 ns after
       the recovery from the first step, and fired no droop of its own at any
       corner. The case step_after_recovery raises the light load by 0.1 mA,
       which fires a shallow droop, and steps to 2 mA 10 ns after its
       recovery. At slow_cold that step fires a droop during write-back, the
       copy is discarded, the undershoot is 11.7 mV, and every window error
       stays within ±25 mV. A unit test of the model also starts a droop
       before the write-back and before t3. Not built yet: the step just
       after a recovery in load_step, and the pending undershoot row.
   * - 3
     - The comparator offset can exceed the gap from VREF down to VREFL. A
       fine strong-arm 2 sigma off then regulates at VREFL, and the droop
       path fires in steady state. At ff and 1.05 V one coarse unit also
       exceeds the light load.
     - Yes, by reading
     - The 3-sigma offset difference between the ctcomp and the fine
       strong-arm, plus the depth of the light-load valley below VREF, stays
       below the 10 mV from VREF to VREFL. A mismatch run of the light load
       at ff and 1.05 V is added when the tile exists.
     - Partly. Run 7 of ortdroopsizer loop gives the depth of the light-load
       valley below VREF at each corner, as the mean over CLK periods at the
       worst load of the sweep, and the offset sigma that the 10 mV leave to
       each comparator beside it. That room is 1.76 mV at tt, 1.46 mV at
       fast_hot, 1.64 mV at fast_cold, 2.14 mV at slow_cold and 2.08 mV at tt
       and 0.95 V. With an offset sigma of 1.4 mV on each comparator, 39 of
       40 offset draws pass at fast_cold and 39 of 40 at fast_hot. The
       clocked comparator, now a double-tail latch (run 41 of ortdroopsizer
       size), has a sigma of 0.88 mV at tt, 0.92 mV at slow_cold and 0.87 mV
       at fast_hot over 120 samples on its extracted layout, within the
       1.4 mV target (0.73 mV, 0.76 mV and 0.72 mV over the 40 samples of its
       signoff report). The ctcomp reaches an offset sigma
       of 2.50 mV at fast_hot over 40 samples on its schematic (run 14 of
       its benches). The loop model with that sigma on the ctcomp and 1.4 mV
       on each strong-arm still passes 39 of 40 draws at fast_hot and at
       fast_cold (run 17 of ortdroopsizer loop). On the extracted layout
       the ctcomp's sigma is 2.95 mV at fast_hot over 40 samples of
       another draw, and with that sigma the model again passes 39 of 40
       draws at both corners (run 23). The mismatch run of the tile is not
       built yet, and the budget is pending with mc_yield.
   * - 4
     - At the slow corner the full switch bank alone has about 24 ohm, which
       leaves only about 1 ohm of the dropout for the straps, not the 12 ohm
       budgeted. At 2 mA EN_T then stays low while the binding rows still
       pass.
     - Yes, by reading
     - Switches and straps are budgeted together at 25 ohm in the slow
       corner, and the switches are widened to meet it. The settle condition
       and async_events treat EN_T held low as a droop event.
     - The pending switch bank items (its layout and the strap width check)
       and the pending load_step rows.
   * - 5
     - mc_step was bounded at 1.3 µs, but the release that its pass flag
       judges needs about 1.6 µs, so the bench ends before the window it
       must judge.
     - Yes, by reading
     - mc_step includes the release and a settled light window. Its length
       comes from the closed-loop model, and the CI time budget is redone
       for it.
     - Partly. Run 7 of ortdroopsizer loop sets the length of mc_step to
       6 µs, with a light window of 1 µs, a heavy window of 2 µs and a light
       window of 3 µs after the release. At tt and 0.95 V, the condition of
       mc_step, the light window after the release does not meet the settle
       condition within its 3 µs in run 7. The CI budget that follows from
       this length is given in Control rules of the regulator, section Bench
       lengths and the CI budget. Not built yet: mc_step on the extracted
       tile, and the pending mc_yield row.
   * - 6
     - Running the CLK_1 generator from a delayed copy of CLK, as finding 7
       allows, makes the fine-to-coarse carry a race between the two
       registers.
     - Yes, by reading
     - Both registers take the same CLK edge, and the carry is
       combinational, so the fine code wraps on the edge on which the coarse
       code takes the carry. The fine register holds while EN_TRI is low, so
       no carry arises during a droop or a write-back. A ramp across a coarse
       boundary runs on the extracted tile. The plan states this rule in
       ortdroopsizer architecture, section React-then-write sequence, and in
       the design review of the regulator plan, section Second review and the
       review of its fixes, row R2.
     - Partly. Run 7 of ortdroopsizer loop follows this rule. Its slow ramps
       cross a coarse boundary in both directions at every corner with no
       move larger than one fine unit per decision and no droop event. Not
       built yet: the control under d_cosim and its Icarus unit tests, and
       the pending writeback rows.

Reading the table and closing a row
-----------------------------------

Read each row from left to right. The case tells you what goes wrong, the
severity tells you which row of the specification or which part of the flow
it breaks, and the last column tells you what closes it. A row in the second
table is also a rule for the block it names, so you read it before you build
that block.

A row is closed only by the test or run named in it. The closing entry names
the run folder (run/N/) or the signoff report that shows the pass, and the
same change removes the matching line from signoff/pending. A fix that is
built but has not passed its named run leaves the row open. A "Not built
yet" entry stays until its part exists and its run passes. A "Partly" entry
gives what the loop model or the CI timing shows so far, and its row stays
open until the parts listed after "Not built yet" exist and pass. Finding 9
stays open until the first extracted tile is timed and a whole signoff run
finishes within 60 minutes.
