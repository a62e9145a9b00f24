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
each is replaced by the project's own run when its part exists.

What this release builds
------------------------

This release builds the strong-arm comparator through the whole chain. Its
schematic is rendered from a Jinja2 template and its layout is drawn in Magic.
The offset bench benches/sky130/offset.sp measures each mismatch sample and
carries a second ramp method. The signoff command judges offset_sigma and
offset_spread over 40 mismatch samples, runs DRC, LVS and extraction, and
applies the planted fault 'strong-arm input 20% narrow'. The package
skeleton, the kit table, the device data and the batch ngspice engine are
built too. Apart from the CI step times of finding 9, every other part named
below is not built yet.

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
     - Not built yet: load_step at slow_cold on the schematic with the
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
     - Not built yet: the light-load sweep of ortdroopsizer loop at fast_hot
       and tt, then async_events and vout_error_light of load_step at every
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
     - Not built yet: the release case of ortdroopsizer loop at every corner,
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
       Case 6 of the second review adds how the carry is captured.
     - Not built yet: an Icarus unit test in which 32c + f moves by at most
       one per decision, and a d_cosim run of the ll case followed by a slow
       ramp across a coarse boundary in both directions with no droop event.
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
     - Not built yet: a start-up run at slow_cold, fast_hot and tt at 0.95 V
       that prints VOUT at release, the droop events and the time to stay
       within the VOUT error limits.
   * - 7
     - A dfxtp_1 at the slow corner writes on a 10 ns clock pulse and not on
       an 8 ns one. A recovery shortly before a CLK edge gives a CLK_1 pulse
       near that threshold, so some coarse DFFs write and others do not.
     - High. Leaves a wrong coarse code and breaks the binding writeback rows
       at slow_cold.
     - No CLK_1 pulse may be shorter than twice the slow-corner minimum for
       any t2. If the generator runs from a delayed copy of CLK, the carry
       follows the rule of case 6 of the second review.
     - Not built yet: a sweep of t2 in 1 ns steps from 20 ns before to 2 ns
       after each CLK edge at slow_cold, with the select flip-flop preset both
       ways, recorded outside CI.
   * - 8
     - An off minimum pfet_01v8_lvt leaks enough at the fast corner that a
       bare TSPC storage node loses its level in tens of nanoseconds, while
       the latch outputs drive the switch gates.
     - High. Breaks the binding tspc_hold row at fast_hot.
     - Each storage node has a weak keeper, sized together with t_bit at the
       slow corner. Off current at the fast corner is part of the device
       table.
     - Not built yet: the tspc_hold bench at fast_hot on the schematic, then
       the tspc_hold row.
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

Each case below holds for the plan as written. This was found by reading the
plan, and nothing was simulated for these cases. The second review suggested
one fix for each case, which is one way only. The rule column gives the rule
that the affected block must follow when it is built.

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
     - The pending load_step and writeback rows of the tile, and the pending
       tspc_hold row of the TSPC latch.
   * - 2
     - The one-shot keeps EN_T from reopening the latches for up to a CLK
       period after each recovery. A second step in that window, such as
       0.3 mA to 2 mA 10 ns after a recovery, finds the droop path blocked
       and undershoots far past the limit.
     - Yes, by reading
     - EN_T may reopen the latches at any time. A write-back that a new droop
       interrupts is discarded and repeated after the last recovery. The
       load-step bench places a step just after a recovery.
     - The pending undershoot row.
   * - 3
     - The comparator offset can exceed the gap from VREF down to VREFL. A
       fine strong-arm 2 sigma off then regulates at VREFL, and the droop
       path fires in steady state. At ff and 1.05 V one coarse unit also
       exceeds the light load.
     - Yes, by reading
     - The 3-sigma offset difference between the ctcomp and the fine
       strong-arm, plus half the fine ripple, stays below the 10 mV from VREF
       to VREFL. A mismatch run of the light load at ff and 1.05 V is added
       when the tile exists.
     - Still open. The strong-arm of this release has a sigma of 3.66 mV at
       tt in its signoff report, so its 3 sigma alone is 11 mV, more than the
       whole budget. A sizing target of 2 mV was tried in run 3 with an
       earlier estimate of the latch share, and none of its 64 candidates met
       the current target. The budget is pending with mc_yield and the
       ctcomp.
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
     - The pending mc_yield row.
   * - 6
     - Running the CLK_1 generator from a delayed copy of CLK, as finding 7
       allows, makes the fine-to-coarse carry a race between the two
       registers.
     - Yes, by reading
     - The carry request is captured on the fine register's clock edge and
       held until CLK_1 has used it. A ramp across a coarse boundary runs on
       the extracted tile.
     - The pending control items (d_cosim and the Icarus unit tests) and the
       pending writeback rows.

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
yet" entry stays until its part exists and its run passes. Finding 9 stays
open until the first extracted tile is timed and a whole signoff run finishes
within 60 minutes.
