Control rules of the regulator
==============================

The control
-----------

The regulator holds VOUT at VREF with a bank of 16 coarse and 32 fine PMOS
power switches, each coarse switch 32 fine units wide. Two clocked strong-arm
comparators sample VOUT on each CLK rise, one against VREF for the fine
register and one against VREFH for the coarse register. The ctcomp watches
VOUT against VREFL all the time and pulls EN_T low when VOUT falls below it.
EN_T low hands the coarse switch gates to the TSPC latches, which turn on one
more coarse switch every t_bit until VOUT is back above VREFL. The latch code
is then written into the coarse DFFs.

This page gives the rules that the control follows and the remedy that keeps
the fine step at the fast corners from firing the droop path in steady
state. Both were chosen in the closed-loop model of ortdroopsizer, before any
of the remaining blocks is sized at transistor level. The page also gives the
figures that each block must reach for these rules, and the bench lengths
that follow from them.

Running the model
-----------------

You run the model with::

    ortdroopsizer loop --kit sky130 [--corner C] [--seed S] [--design FILE] [--workers N] [--write-targets]

It reads the switch tables in design/sky130/switches.toml and the loop
design in design/sky130/loop.toml, runs every case at every corner, and
writes a run folder with report.md, results.json, targets.toml and a PNG plot
of VOUT, EN_T and both codes against time for each case. The command exits
with 1 when the design is not accepted. With ``--write-targets`` it also
writes design/sky130/targets.toml, but only for a design accepted at every
corner. The whole study of 165 model runs took 16.2 s on the default 2
workers in run 7.

The switch tables are made with::

    python -m ortdroopsizer.switches --kit sky130

They hold the current of a pfet_01v8_lvt of L = 0.35 µm per µm of width
against gate drive and drain voltage at tt, slow_cold, fast_hot and ff at
0 °C and 1.05 V (fast_cold). A unit of W = 5 µm carries 18.0 µA at slow_cold
with a gate drive of 0.95 V and 50 mV across it, against 18 µA in the hand
calculation of the architecture. At full drive and VIN − VREF across it, a
unit carries 4.98 times its slow_cold current at fast_cold and 4.63 times at
fast_hot.

The model corners are the three corners of the specification, fast_cold, and
tt at VIN = 0.95 V (tt_vin_min), which is the Monte Carlo condition of
mc_step.

Normal operation
----------------

Both registers take one shared edge, the rise of CLK_1, which in steady
state is CLK delayed by 20 ns in a delay line and by one gate of the
generator. At slow_cold the model takes 8 ns for the gate and 16 ns for the
flip-flops, so a strong-arm decision reaches the switches 44 ns after the CLK
rise that made it, in the same CLK period. This is longer than the 20 ns that
the architecture names. A delay line short enough for 20 ns would make the
shortest CLK_1 pulse shorter than the 20 ns that the coarse flip-flops need,
and the model shows that the rules hold with 44 ns. A dfxtp_1 that drives a
latch and a selector takes longer than 16 ns there to raise its output, so the
register delay must be measured on the control once it is built.

.. list-table:: Register actions at each shared edge
   :header-rows: 1
   :widths: 22 39 39

   * - VOUT at the CLK rise
     - Fine register
     - Coarse register
   * - above VREFH
     - Held. At the floor it steps down by two units, with the borrow.
     - Steps down by one, but never below the floor.
   * - VREF to VREFH
     - Steps down by one, with the borrow.
     - Held, or takes the borrow.
   * - VREFL to VREF
     - Steps up by one, with the carry.
     - Held, or takes the carry.
   * - EN_TRI low
     - Held.
     - Held, apart from the write-back.

The carry is combinational on the shared edge. A carry takes (c, 32) to
(c + 1, 1) and a borrow takes (c, 0) to (c − 1, 31), so every decision in the
dead zone moves the total 32c + f by exactly one fine unit. The slow ramps across a coarse
boundary in run 7 crossed it in both directions at every corner with no move
larger than one unit and no droop event.

The floor
~~~~~~~~~

When a droop starts, the coarse code that drove the switches just before it
is known to be too weak for the load. The floor is that code plus one. The
coarse step-down above VREFH never takes the coarse code below the floor, and
the fine register does the rest of the descent in steps of two units. The
floor moves down only when a borrow takes the coarse code below it, so it
lasts until the fine register has shown that the load needs less.

Without the floor, the last coarse step of a walk-down after a release leaves
the bank up to one coarse unit below the load. VOUT then crosses VREFL within
tens of nanoseconds, the droop adds the coarse unit back, VOUT goes above
VREFH, and the two registers lock into a cycle that never lets the fine code
move. Run 1 shows that cycle at tt after the release, with a mean error of
+86.7 mV.

The remedy for the fine step
----------------------------

The switch gates are not pulled to 0 V. The drivers pull them to a gate-low
level that tracks process, temperature and VIN, so that one fine unit carries
at most 8 µA with VIN − VREF across it. At slow_cold the level is 0 V and the
unit carries its full 4.68 µA. The fine unit is 1.30 µm wide, so that the full
bank carries 2.1 mA at VOUT = VREF at slow_cold through straps of 4 Ω.

The capped unit keeps adjacent light-load codes close enough that the fine
limit cycle stays above VREFL. Its valley lies 3.8 mV below VREF at fast_hot
in run 7, against 4.2 mV in the architecture's estimate.

React-then-write
----------------

The model follows the sequence of the architecture. EN_T low clears EN_TRI at
once by its level, the latches take the gates 0.5 ns later (the hand-off
delay at slow_cold), and the latch code rises by one every t_bit. The latches
track their DFF bits only while EN_TRI is set, so a droop always starts from
the code that drives the switches.

When EN_T rises at t2, the latches hold and the generator gives one CLK_1
edge. Its branches run from the delayed CLK, and both edges of CLK_1 pass the
same gate, so no CLK_1 pulse is shorter than the 20 ns delay at slow_cold,
which is twice the 10 ns that a dfxtp_1 needs there. The CLK_1 rise comes at
most 28 ns after t2, and the t3 edge at most 128 ns after t2, which a unit
test checks for t2 in 0.1 ns steps over a whole period. The t3 edge sets
EN_TRI, and both registers hold on it. A droop between t2 and t3 discards
the write-back, and the chain goes on from the held latch code.

The model scales the delay line with the gate factor of each corner, so the
shortest pulse at fast_cold is 10.1 ns. The flip-flops there are taken to be
faster by the same factor.

The chain is not stopped early. Its overrun is bounded by its 16 latches, and
after the 2 mA step the chain reaches all 16 coarse units at every corner in
run 7. The floor makes the walk-down from there safe, so the overrun costs
overshoot and settle time only. A shorter ctcomp release delay does not
bound it either. Run 8 repeats run 7 with a release delay of 2 ns instead of
4 ns. Its step and sweep figures are the same, 39 of 40 draws still pass at
each fast corner, and the start-up settles 500 ns to 600 ns sooner. The
shallow droop of the step-after-recovery case then adds fewer units, so the
full step that follows undershoots more, by 29.0 mV instead of 11.7 mV at
slow_cold. The release delay therefore stays at the 4 ns of the
architecture.

Start-up
--------

Reset loads the start code, total 44 (coarse 1, fine 12). It is the lowest
code that carries 0.2 mA at VOUT = VREF at slow_cold. The model starts VOUT at
the equilibrium of the start code under the light load, with reset already
released.

.. list-table:: Start-up at 0.2 mA, run 7
   :header-rows: 1

   * - Corner
     - VOUT at release above VREF
     - Time until VOUT stays within ±25 mV
     - Droop events during the walk
   * - tt
     - 45.6 mV
     - 2.18 µs
     - 1
   * - slow_cold
     - 0.7 mV
     - 0
     - 0
   * - fast_hot
     - 78.0 mV
     - 2.75 µs
     - 1
   * - fast_cold
     - 73.9 mV
     - 2.61 µs
     - 1
   * - tt_vin_min
     - 10.7 mV
     - 0
     - 0

At tt and the fast corners the coarse walk-down from the start code ends
once below the load. The droop that follows sets the floor, and the loop then
settles with no further droop event.

Results of the accepted design
------------------------------

Every figure in this section comes from run 7, with the design
design/sky130/loop.toml (capped_floor) and seed 1. The step case holds a
light window of 1 µs, the 0.2 mA to 2 mA step with a 10 ns edge, a heavy
window of 2 µs, the release, and a light window of 3 µs. The mean VOUT error
of each window is taken after 0.3 µs, 1 µs and 1.5 µs of that window.

.. list-table:: Step, release and light-load sweep, run 7
   :header-rows: 1

   * - Corner
     - Undershoot
     - Overshoot
     - Error, light before
     - Error, heavy
     - Error, light after
     - Sweep droop events
     - Light valley
   * - tt
     - 51.8 mV
     - 91.8 mV
     - −0.4 mV
     - +12.3 mV
     - +4.4 mV
     - 0
     - 2.5 mV
   * - slow_cold
     - 66.0 mV
     - 45.2 mV
     - +0.1 mV
     - +0.6 mV
     - +20.8 mV
     - 0
     - 0.9 mV
   * - fast_hot
     - 55.0 mV
     - 137.5 mV
     - +0.2 mV
     - +8.2 mV
     - +6.7 mV
     - 0
     - 3.8 mV
   * - fast_cold
     - 50.5 mV
     - 138.0 mV
     - +0.0 mV
     - +9.5 mV
     - +5.0 mV
     - 0
     - 3.1 mV
   * - tt_vin_min
     - 57.0 mV
     - 45.9 mV
     - −0.4 mV
     - +8.4 mV
     - +22.4 mV
     - 0
     - 1.2 mV

No window shows a droop event after its settling time. The light-load sweep
runs 11 loads from 0.190 mA to 0.210 mA in 2 µA steps for 4 µs each and
counts droop events after the first 1 µs. The valley is the mean depth below
VREF of the lowest VOUT in each CLK period. The slow ramps across a coarse
boundary crossed it in both directions at every corner, with no move of the
total larger than one unit and no droop event.

Steps just after a recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two cases place a step 10 ns after a recovery.

* The second-step case places a further 0.1 mA step 10 ns after the recovery
  of a 0.2 mA to 1.9 mA step. It gave the same window errors as the step
  case, and its second step fired no droop of its own at any corner, because
  VOUT is already rising fast when it comes.
* The step-after-recovery case raises the light load by 0.1 mA, which fires a
  shallow droop, and places the full step to 2 mA 10 ns after that droop's
  recovery. At slow_cold the full step fires a droop during write-back, the
  copy is discarded, and the undershoot is 11.7 mV. At the other corners the
  chain's overrun on the shallow droop has already raised VOUT so far that
  the full step fires no droop. Every window error of this case is within
  the limit at every corner.

Note these margins and gaps.

* At slow_cold and tt_vin_min the light window after the release does not
  meet the settle condition within its 3 µs. The fine register still walks
  down through the dead zone, because VIN − VREF is only 50 mV there. The
  mean errors of +20.8 mV and +22.4 mV leave 4.2 mV and 2.6 mV to the limit.
* The heavy window meets the settle condition at no corner within its 2 µs,
  because the fine code drifts through the dead zone one unit per period, and
  one unit moves VOUT by less than 1 mV at 2 mA. The heavy error stays inside
  the dead zone.
* The overshoot after the release is 137.5 mV and 138.0 mV at the fast
  corners, above the 100 mV stretch row, because VOUT rises to VIN before the
  first coarse step-down.

Offset draws
~~~~~~~~~~~~

Forty draws of the three comparator offsets, each with a sigma of 1.4 mV and
seed 1, ran the step case at fast_cold and fast_hot. 39 of 40 passed at each
corner. The draw that failed at both is draw 8, with offsets of −3.80 mV on
the fine strong-arm, −2.64 mV on the coarse strong-arm and −0.24 mV on the
ctcomp. Its fine loop regulates 3.8 mV below VREF, its valley then reaches
VREFL, and the droop path fires in steady state. Its errors in the light
window after the release are +89.8 mV at fast_hot and +128.8 mV at
fast_cold.

Acceptance
~~~~~~~~~~

A design is accepted when the light-load sweep shows no droop event in steady
state at any corner, at least 38 of the 40 offset draws keep the three window
errors within ±25 mV with no steady-state droop event, and all window errors
of the step, second-step and step-after-recovery cases stay within ±25 mV
with no droop event after settling, and the undershoot of each of those cases
stays within the 150 mV of the undershoot row. The accepted design meets all
four at every corner in run 7, whose deepest undershoot is 66.0 mV at
slow_cold. Run 7 was judged before the undershoot joined the acceptance.

Rejected attempts
-----------------

Each attempt is a loop design file under study/sky130/loop/, run with
``ortdroopsizer loop --kit sky130 --design FILE`` and seed 1.

.. list-table:: Attempts that were rejected
   :header-rows: 1
   :widths: 6 24 70

   * - Run
     - Design
     - Why it was rejected
   * - 1
     - plan_as_written, full gate drive and the plain step-down
     - The droop path fires in steady state at the fast corners (12 droop
       events over the sweep at fast_hot and 12 at fast_cold, errors up to
       +131.8 mV). After the release the loops lock into a cycle, with errors
       of +86.7 mV at tt and +144.1 mV at fast_cold. No offset draw passes.
   * - 2
     - capped_plain, the 8 µA cap and the plain step-down
     - The sweep is clean, but the release still locks into a cycle, with
       errors of +83.2 mV at tt and +125.4 mV at fast_cold.
   * - 3
     - capped_floor_step1, the floor with one fine unit per decision
     - The descent from the floor is too slow. Errors after the release are
       +35.9 mV at fast_hot, +32.0 mV at fast_cold and +25.8 mV at
       tt_vin_min, and no draw passes.
   * - 4
     - capped_floor_expiring, a floor that ends 20 periods after its droop
     - The floor of the step has ended by the release, so the release locks
       into a cycle again, with errors up to +112.7 mV.
   * - 5
     - capped_floor_step3, three fine units per decision at the floor
     - The step is too large for VOUT, which lags the code at light load. The
       descent passes below the load and fires the droop path, with an error
       of +119.0 mV after the release at fast_hot. 27 of 40 draws pass at
       fast_hot and 24 of 40 at fast_cold.
   * - 6
     - tighter_cap_floor, a 5 µA cap with the accepted rules
     - The smaller unit makes the descent from the floor too slow, with
       errors after the release of +65.9 mV at fast_hot and +68.3 mV at
       fast_cold.

Targets of the next blocks
--------------------------

design/sky130/targets.toml holds what the blocks must reach for the accepted
rules. It is generated by run 7. The ctcomp (doc/ctcomp.rst) and the clocked
comparator (doc/strongarm.rst) are sized against these targets. The file gives the
ctcomp delays (4 ns each way at slow_cold), the offset sigma of the ctcomp
and of both strong-arms (1.4 mV each), the time within which each
strong-arm must decide (28 ns after the CLK rise at slow_cold, when the
registers take their edge), t_bit and the hand-off delay (0.5 ns each at
slow_cold), the generator's delay line, gate and register delays and
the shortest CLK_1 pulse, the bank (fine unit width, strap resistance, switch
resistance at slow_cold and the unit cap), the start code, and for each
corner the light-load valley, the offset room, the gate drive, the settled
codes and the undershoot.

The offset room is the sigma that the 10 mV from VREF to VREFL leaves to each
comparator beside the valley, when 3 sigma of the difference of two equal
offsets must fit. It is 1.46 mV at fast_hot, the smallest of the corners.
The strap of 4 Ω and the switches of 19.4 Ω together stay within the 25 Ω
that the architecture allows at slow_cold.

Bench lengths and the CI budget
-------------------------------

The bench windows of the model are the lengths that the sign-off benches
need. Each bench starts from the settled light code of its corner, set by
initial conditions on the register nodes.

.. list-table:: Bench lengths from the model
   :header-rows: 1

   * - Bench
     - Windows
     - Length
   * - load_step
     - light 1 µs, step, heavy 2 µs, release, light 3 µs
     - 6 µs
   * - mc_step
     - the same three windows, at tt_vin_min
     - 6 µs
   * - writeback
     - the four cases in sequence, not run in the model
     - about 2 µs, as in the architecture

The architecture asks that an extracted run simulate 3 µs of load_step in
60 s on one core, which is 20 s per simulated µs. At that rate the CI budget
no longer closes with the model's lengths.

.. list-table:: CI budget on 2 cores with the model's bench lengths
   :header-rows: 1

   * - Step
     - Architecture
     - With the model's lengths
   * - Install
     - 3 min
     - 3 min
   * - Build, including the control through ORFS
     - 8 min
     - 8 min
   * - pytest
     - 4 min
     - 4 min
   * - signoff run: DRC, LVS and extraction
     - 6 min
     - 6 min
   * - signoff run: spec (3 load_step, 3 writeback, 40 mc_step and the cell benches)
     - 16 min
     - 45 min
   * - signoff run: faults, with their rebuilds and re-extractions
     - 15 min
     - 17 min
   * - Total
     - 52 min
     - 83 min, against 60

The spec step is 3 load_step runs of 120 s, 3 writeback runs of 40 s, 40
mc_step runs of 120 s and about 1 min of cell benches, shared over 2 cores.
The faults step gains the longer load_step runs of the halved-tail fault,
3 min on one core. The budget must therefore be closed by a shorter mc_step, which the model must
show to hold the step, the release and a settled light window, or by an
extracted tile faster than 20 s per µs. The first extracted tile is timed
under taskset -c 0,1 before the tile benches are written.

What the model leaves out
-------------------------

The model is meant to settle the rules, not to replace a transistor-level
run. Each of its figures is to be held once against a transistor-level run
of the same case when the blocks exist. It leaves out the following.

* The gate-low level tracks exactly. Its generator is not designed, and its
  error and its quiescent current are not counted.
* The switches change at once. Gate slew, gate charge and the tri-state
  drivers are not modelled.
* The whole strap resistance sits on the drain side at all corners, so the
  VIN strap does not lower the gate drive, and the strap does not change with
  temperature or the wiring corner.
* The switch currents are scaled per µm from a 5 µm device, so the narrow
  1.30 µm fine unit's own width effects are left out.
* Comparator offsets are fixed, with no noise and no hysteresis. Each delay
  is one inertial delay per direction, whatever the overdrive.
* The latches hold perfectly, and the DFFs write on any CLK_1 pulse. The
  shortest pulse is printed but not judged.
* The load is an ideal current, VIN is ideal, and quiescent current and
  efficiency are not modelled.
* The start-up begins at the start code's equilibrium, not from a power-up
  ramp.
* Only SKY130 has switch tables.
