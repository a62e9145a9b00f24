Droop comparator
================

The design
----------

The droop comparator (ctcomp) watches VOUT against VREFL without a clock. While
VOUT is above VREFL its output EN_T is high. When a load step pulls VOUT below
VREFL, EN_T falls and the TSPC latches start to turn coarse switches on, and
when VOUT recovers EN_T rises and the latch code is written back. Its fall
delay adds to the undershoot, its rise delay lets the latch chain run on, its
current is most of the regulator's quiescent budget, and its offset shares the
10 mV from VREF down to VREFL with the fine strong-arm.

The cell has four stages and two inverters. VOUT and VREFL sit only 60 mV
below VDD at the lowest supply, so the inputs drive an NMOS pair, and a PMOS
diode load would leave the pair no headroom at ss, 0 °C and 0.95 V.

* The first stage is a wide NMOS pair in weak inversion, for offset, loaded by
  PMOS devices in triode whose gates sit at VSS. Their resistance changes
  little across corners, because a lower PMOS threshold comes with a higher
  VDD.
* The second stage repeats the first at a smaller size.
* The third stage is an NMOS pair into a PMOS current mirror, which turns the
  difference into one output.
* The output stage is a PMOS source whose size is twice the mirror's and an
  NMOS sink that copies the third tail. It switches where the mirror is
  balanced at every corner, so the trip point moves by less than 0.3 mV
  without mismatch. A plain inverter there would trip at its own threshold,
  which does not follow the mirror across corners.
* Two inverters drive EN_T.

Every tail and the sink take their gate from VREFL. Their currents then follow
the NMOS threshold only, and the cell needs no bias line. The design review
of the regulator plan estimated that a stage biased from its own nodes, as in
the reference paper's comparator, draws 38 times more at ff, 85 °C and 1.05 V
than at ss, 0 °C and 0.95 V. Here the ratio is 1.8 (run 14). Every
device is an nfet_01v8_lvt or a pfet_01v8_lvt of L = 0.35 µm. A part that
needs a longer device is a chain of such devices in series, drawn as one
finger.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - VOUT, sensed at the regulator output
   * - INN
     - input
     - VREFL, also the gate of every tail
   * - OUT
     - output
     - EN_T, high while INP is above INN
   * - VDD
     - supply
     - Supply, the VIN rail
   * - VSS
     - ground
     - Ground

Normal operation
----------------

In steady state VOUT lies a few mV above VREFL, every stage is driven to one
side, and EN_T is high. The cell draws its tail currents only, 13.2 µA at
slow_cold and 23.5 µA at fast_hot (run 14). In a droop VOUT falls through
VREFL along the load step's parabola, and EN_T falls 7.0 ns later at
slow_cold. The first stage is then driven hard to one side, and the rise
delay on the way back is the longer one, 11.8 ns at slow_cold.

Benches
-------

Three plain signoff decks lie under ``benches/sky130/``. They are generated
by ``python -m ortdroopsizer.blocks.ctcomp_benches --kit sky130`` from the
same functions that the sizing uses, so the bench and the sizing deck cannot
drift apart. Each deck loads EN_T with the clock gates of 16 latches, 1 µm of
each polarity per latch, and 30 fF of wire, about 122 fF in all.

.. list-table::
   :header-rows: 1

   * - Deck
     - Prints
     - What it does
   * - ``ctcomp_delay.sp``
     - ``fall_ns``, ``rise_ns``
     - VOUT falls from VREF as a 1.8 mA step in 10 ns does on 100 pF, down to
       a valley 66 mV below VREF, and rises back at 4.6 mV/ns, the valley and
       the recovery slope of the loop model at slow_cold (run 7). Each delay
       runs from VOUT crossing VREFL to EN_T crossing half the supply. The
       run stops with an error unless EN_T falls once and rises once.
   * - ``ctcomp_current.sp``
     - ``current_ua``
     - Supply current at the operating point with VOUT at VREF.
   * - ``ctcomp_offset.sp``
     - ``offset_mv``
     - Bisection of VOUT within ±25 mV of VREFL by operating points, down to
       3 µV, within one run. The run stops with an error when an end of the
       window gives the wrong side.

The figures of this page come from the benches on the schematic through the
project's engine, which loads the models once per corner. The cell joins the
signoff library with its layout, so the committed signoff configuration does
not list it yet. In a scratch copy that listed the cell with its schematic
only, ``signoff sim ... --schematic`` ran the three decks at tt, slow_cold and
fast_hot and printed the same figures as run 14 to the last digit shown, and
its 40 offset samples at tt gave a mean of 0.394 mV and a sigma of 2.200 mV,
also as in run 14. Each kind of figure is held against a second measurement
in ``tests/test_ctcomp_benches.py`` at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second measurement
   * - Fall delay
     - 5.517 ns
     - 5.507 ns by ngspice's trig and targ measure on the falling edges
   * - Rise delay
     - 7.072 ns
     - 7.065 ns by the same measure on the rising edges
   * - Supply current
     - 18.338 µA
     - 18.332 µA, the drain currents of the three tails and the sink
   * - Offset
     - 0.026 mV
     - 2.028 mV with 2 mV added in series with VOUT

How the sizes are found
-----------------------

``ortdroopsizer size --kit sky130 --block ctcomp`` starts from equations. The
tails and the sink take fixed shares of the 25 µA budget at fast_hot, by
square law with their gates at VREFL. The input pair is sized by Pelgrom's law
for 60% of the offset variance, and each of the four later pairs for a
quarter of the rest, divided by the gain ahead of it. The triode loads drop
0.2 V at slow_cold, and the last inverter swings the EN_T load half way in
0.5 ns at slow_cold. The targets come from ``design/sky130/targets.toml`` of
the loop model (run 7).

.. list-table:: Sizing targets
   :header-rows: 1

   * - Target
     - Value
   * - Delay each way, at every corner
     - 4 ns
   * - Supply current, at every corner
     - 25 µA
   * - Offset sigma, by Pelgrom with measured shares
     - 1.4 mV
   * - Trip point without mismatch
     - within 0.5 mV of VREFL

Optuna then refines nine widths over tt, slow_cold and fast_hot, 16
candidates in one ngspice deck per corner. For each candidate the deck finds
the trip point, then shifts the gate of one device of each later pair by
10 mV and finds the trip point again. The shift of the trip point divided by
10 mV is that pair's share. The sigma estimate adds the input pair's Pelgrom
sigma and each later pair's Pelgrom sigma times its share in quadrature.

No candidate met every target in seven attempts. Attempts 3, 5 and 7 ran in
scratch copies with the changed constant, and their reports lie in
``study/sky130/ctcomp/reports/``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Fall, rise at slow_cold
     - Current at fast_hot
     - Sigma estimate, worst
   * - 1, run 9
     - 6.62 ns, 11.57 ns
     - 28.2 µA
     - 2.57 mV
   * - 2, run 10, with corrected load equations
     - 6.34 ns, 10.17 ns
     - 39.0 µA
     - 2.72 mV
   * - 3, loads for a 0.12 V drop
     - 5.90 ns, 7.59 ns
     - 39.6 µA
     - 2.82 mV
   * - 4, run 19, input fingers of four devices in series, 128 trials
     - 6.66 ns, 10.89 ns
     - 38.4 µA
     - 2.86 mV
   * - 5, as 4 with a 0.15 V drop
     - 5.70 ns, 7.69 ns
     - 48.2 µA
     - 3.12 mV
   * - 6, run 20, as 4 with a current miss weighed ten times
     - 7.50 ns, 10.39 ns
     - 24.6 µA
     - 3.55 mV
   * - 7, as 6 with a 0.15 V drop
     - 8.02 ns, 10.01 ns
     - 25.6 µA
     - 3.20 mV

The trials show the trade. A higher first-stage gain keeps the later pairs'
shares small, but the first stage then swings further in a droop and takes
longer to come back. Faster candidates drew more current at fast_hot than the
budget, and the candidates of run 20 that met the budget were slower or had a
larger sigma than the design file. Stacked input devices, which carry a
quarter of the drain capacitance for the same gate area, gave no better
candidate. A hand estimate shows why. The first stage's time constant is its
gain times its output capacitance over its transconductance, and the second
pair's offset share fixes the gain for a given gate area of that pair. The
best split gives the second pair a gate capacitance equal to the first
stage's drain capacitance. With 15 fF there, 85 µS of input
transconductance (10 µA of tail current at slow_cold) and a 0.6 mV share,
the first stage alone then lags a ramp by about 3.4 ns. The 4 ns target
leaves almost nothing for the later stages.

The sizing now weighs a current miss ten times as much as the other misses,
because the tile's quiescent row binds the current while the loop model
accepts slower delays. The design file is the chosen candidate of run 9 with
the second tail, the third tail and the sink narrowed so that the current
meets the budget at fast_hot. Run 21 judged that file at every corner with
the sizing as committed.

Results
-------

The figures below come from the benches on the schematic of
``design/sky130/ctcomp.toml`` in run 14, with 40 mismatch samples of the
offset bench at each corner (seeds 1 to 40). The sigma estimate is the
sizing's, from run 21.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall delay
     - Rise delay
     - Current
     - Offset without mismatch
     - Offset sigma, 40 samples
     - Sigma estimate
   * - tt
     - 5.52 ns
     - 7.07 ns
     - 18.3 µA
     - 0.03 mV
     - 2.20 mV
     - 2.43 mV
   * - slow_cold
     - 7.02 ns
     - 11.79 ns
     - 13.2 µA
     - 0.06 mV
     - 1.89 mV
     - 2.01 mV
   * - fast_hot
     - 5.24 ns
     - 5.51 ns
     - 23.5 µA
     - −0.26 mV
     - 2.50 mV
     - 2.84 mV

The current meets the 25 µA budget at fast_hot. Both delays miss the 4 ns
target at slow_cold, and the offset sigma misses 1.4 mV at every corner. The
estimate lies 9% to 14% above the measured sigma.

The loop model was run with these figures in place of the targets (run 17,
loop design ``study/sky130/ctcomp/schematic.toml``). It accepts the design at
every corner. The undershoot rises to 105.7 mV at slow_cold, against 66.0 mV
with the 4 ns targets, and 39 of 40 offset draws still pass at fast_hot and at
fast_cold with a ctcomp sigma of 2.5 mV.

Noise
-----

``src/ortdroopsizer/blocks/ctcomp_noise.py`` biases VOUT at the trip point
and runs ``.noise`` from the first stage's differential output back to VOUT.
At tt the input-referred density is 19.3 nV/√Hz from 100 kHz to 100 MHz, the
1/f corner lies at 4.5 kHz, and the first stage has a gain of 6.2 and a 3 dB
edge at 50 MHz. Over 1 kHz to 100 GHz the input-referred noise is 607 µV RMS,
mostly above the first stage's passband, where the input reaches the outputs
through the input pair's capacitances.

For the tool's transient benches the same module writes a trnoise source of
that density at VOUT. Its sample time is chosen so that its own roll-off
holds the same input-referred power, and the 1/f part is dropped, since it
carries 0.004% of the power in the band of such a run.
``tests/test_ctcomp_noise.py`` checks the source on a static case at tt. With
the devices noiseless and the source at VOUT, one run of the test gave an RMS
of the first stage's output over 12,000 samples of 1163.8 µV, against 1141.8 µV from the
``.noise`` integral, a ratio of 1.019. trnoise does not repeat between runs,
so the signoff decks carry no noise source.

The halved-tail fault
---------------------

``tests/faults/ctcomp_tail_halved.patch`` halves the first tail in a copy of
the design file. Half its finger width would lie below the kit minimum, so it
doubles the devices in series instead. The benches on that copy (run 16) give
a current of 17.7 µA at fast_hot, a fall delay of 7.02 ns at slow_cold,
unchanged, and a rise delay of 9.97 ns, shorter, because the first stage
swings less. The fall delay is set by the later stages. The loop model with
these delays (run 18, ``study/sky130/ctcomp/tail_halved.toml``) predicts an
undershoot of 105.7 mV at slow_cold, the same as the design's and well inside
the 150 mV row. The fault is therefore not expected to fail the undershoot
row. Its signoff entry comes with the tile's load-step bench, where it stays
as a listed miss if the tile confirms this.

SG13G2
------

The same template and equations serve ihp-sg13g2, whose devices are
sg13_lv_nmos and sg13_lv_pmos of L = 0.35 µm. The loop model has not run on
that kit, so the sizing took the SKY130 targets with
``--targets design/sky130/targets.toml``, 64 trials over tt, slow_cold and
fast_hot of that kit. No candidate met every target, so no SG13G2 design file
was written.

.. list-table::
   :header-rows: 1

   * - Run
     - Fall, rise at slow_cold
     - Current at fast_hot
     - Sigma estimate, worst
   * - 22, the sizing as committed
     - 8.16 ns, 10.65 ns
     - 22.7 µA
     - 2.53 mV
   * - 15, before a current miss weighed ten times
     - 6.86 ns, 8.77 ns
     - 36.4 µA
     - 1.92 mV

Limits of this release
----------------------

The cell is not laid out, so no extracted figure exists and no signoff row
judges it yet. The delay targets and the offset target are not met on the
schematic. The loop model accepts the figures that were reached, but the
tile's load-step and Monte Carlo benches must confirm them. The corners
fast_cold and tt at 0.95 V were not simulated at cell level.
