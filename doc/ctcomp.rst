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
side, and EN_T is high. The cell draws its tail currents only. In a droop
VOUT falls through VREFL along the load step's parabola, and EN_T falls after
the fall delay. The first stage is then driven hard to one side, and the rise
delay on the way back is the longer one. Results gives both delays and the
current at every corner, on the schematic and on the extracted layout.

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

The decks are the signoff benches ``ctcomp_delay``, ``ctcomp_current`` and
``ctcomp_offset`` of ``signoff/dldo_sky130.toml``, where they run on the
extracted layout. The sizing runs the same decks on the schematic through the
project's engine, which loads the models once per corner. Each kind of figure
is held against a second measurement in ``tests/test_ctcomp_benches.py`` at
tt.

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

Layout
------

``layout/sky130/ctcomp.tcl`` draws the cell in Magic from the design file, on
the shared procedures of ``layout/sky130/lib/`` that the strong-arm uses too.
The script holds only the rows, the verticals, the lane plans and the ports.
The cell is 28.3 µm by 18.5 µm, 536.5 µm², inside a closed p+ ring that is
the only substrate tap and the only VSS.

.. list-table::
   :header-rows: 1

   * - Row, bottom first
     - Devices
   * - tail
     - the first tail, its three devices in series
   * - input
     - the input pair, 18 fingers a side in drain-sharing pairs that alternate
       between the two sides, drawn as a mirror image about the centre
   * - stages
     - the second tail and pair, the third pair and tail, the sink and both
       NMOS inverter devices
   * - PMOS, in the n-well under the n tap
     - the second-stage loads, the first-stage loads, which share VDD near
       the middle of the row above the input pair, the mirror, the source and
       both PMOS inverter devices

The series chains are drawn as one finger each, their gates 0.21 µm apart on
uncontacted diffusion. VREFL reaches the tails through a vertical beyond
either end of the input pair, and the first-stage outputs run on lanes one
lane apart. INN and OUT are labelled on their metal2 verticals, INP on its
metal1 lane, VDD on the n tap and VSS on the ring. A change of the design
file redraws the cell. In a scratch copy with the halved-tail fault applied,
the redrawn cell passed signoff's DRC and LVS with 109 devices.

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

The schematic figures come from the benches on the schematic of
``design/sky130/ctcomp.toml`` in run 14, with 40 mismatch samples of the
offset bench at each corner (seeds 1 to 40). The extracted figures come from
``signoff run signoff/dldo_sky130.toml`` on the layout of this release, whose
report is ``build/signoff/dldo_sky130/report.json``, with its own 40 samples
at each corner. The sigma estimate is the sizing's, from run 21.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall delay, schematic / extracted
     - Rise delay, schematic / extracted
     - Current, schematic / extracted
     - Offset sigma, schematic / extracted
     - Sigma estimate
   * - tt
     - 5.52 / 8.40 ns
     - 7.07 / 12.09 ns
     - 18.3 / 18.3 µA
     - 2.20 / 2.59 mV
     - 2.43 mV
   * - slow_cold
     - 7.02 / 10.88 ns
     - 11.79 / 21.03 ns
     - 13.2 / 13.2 µA
     - 1.89 / 2.14 mV
     - 2.01 mV
   * - fast_hot
     - 5.24 / 7.86 ns
     - 5.51 / 8.87 ns
     - 23.5 / 23.5 µA
     - 2.50 / 2.95 mV
     - 2.84 mV

The offset without mismatch is 0.03 mV at tt on both views. Extraction adds
93.3 fF of wiring capacitance (``ctcomp.wiring_fF``) and the junction areas
that the schematic leaves out.

Signoff rows
~~~~~~~~~~~~

The project's own rows in ``signoff/dldo_sky130.toml`` judge the extracted
cell at tt, slow_cold and fast_hot against the loop model's targets and the
cell's share of the quiescent budget.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst corner
     - Result
   * - ctcomp_current
     - at most 25 µA
     - fast_hot, 23.5 µA
     - met, and binding
   * - ctcomp_fall
     - at most 4 ns
     - slow_cold, 10.88 ns
     - missed, printed as a stretch row
   * - ctcomp_rise
     - at most 4 ns
     - slow_cold, 21.03 ns
     - missed, printed as a stretch row
   * - ctcomp_offset_sigma
     - sigma at most 1.4 mV over 40 samples
     - fast_hot, 2.95 mV
     - missed, printed as a stretch row

The three missed rows are stretch rows because the locked pending list takes
no new row, and a missed binding row would end every run in FAIL. Their
misses stand in the pending row ``ortdroopsizer:command:size``, and each run
prints them. A row is made binding once the cell meets it.

Where the extracted delays come from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Copies of the signoff deck at slow_cold were run on the extracted netlist of
the first layout (attempt 1 below) with parts of the parasitics removed.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Fall delay
     - Rise delay
   * - extracted, as signed off (first layout)
     - 10.96 ns
     - 21.53 ns
   * - without the wiring capacitors
     - 7.94 ns
     - 15.03 ns
   * - without the junction areas and perimeters
     - 10.12 ns
     - 18.21 ns
   * - without both, the schematic's devices
     - 7.02 ns
     - 11.79 ns

Wiring costs most. The later stages run on a few µA, so each fF there
counts. In the first layout, removing the 3.7 fF of wiring on out_4, the
node before the inverters, took 1.3 ns off the fall, and the first-stage
outputs carried about 12 fF each. The sizing sees neither the wiring nor the
junctions. Three layouts were tried at slow_cold with ``signoff extract``
and the delay deck, and the second is the one committed.

.. list-table::
   :header-rows: 1

   * - Layout attempt
     - Fall delay
     - Rise delay
   * - 1, first-stage outputs on a twist of neighbouring lanes
     - 10.96 ns
     - 21.53 ns
   * - 2, the same outputs one empty lane apart
     - 10.88 ns
     - 21.03 ns
   * - 3, as 2 with the tails moved left and the sink beside the inverters
     - 10.92 ns
     - 20.97 ns

The three floorplans moved the delays by less than 0.6 ns, against the 3 ns
to 6 ns that the wiring adds. The delay targets need a resize that counts the
wiring and junction capacitance of this layout.

The offset moves with the draw, not with the layout. The full extracted
netlist and the same netlist without wiring and junctions give the same
offset for seeds 1, 2 and 3 (2.654, 0.673 and 3.362 mV at tt). What is left
between the stripped netlist and the schematic is the order and the names of
the devices, under which the same seed draws other values for each device.
The two sets of 40 samples differ by 18% at most, within the ±22% that a
40-sample sigma carries at 95% confidence.

Skewed process corners
~~~~~~~~~~~~~~~~~~~~~~

Copies of the signoff delay deck were run on the extracted netlist with the
kit's sf and fs parameter sets, high R and C, at both temperature and supply
ends. At sf the cell fails as its schematic does: EN_T stays low and the deck
stops with "EN_T did not fall once and rise once" at 0 °C with 0.95 V and
1.05 V and at 85 °C with 0.95 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall delay
     - Rise delay
   * - sf, 85 °C, 1.05 V
     - 7.96 ns
     - 13.09 ns
   * - fs, 0 °C, 0.95 V
     - 10.50 ns
     - 12.29 ns
   * - fs, 0 °C, 1.05 V
     - 10.26 ns
     - 11.15 ns
   * - fs, 85 °C, 0.95 V
     - 11.68 ns
     - 12.35 ns
   * - fs, 85 °C, 1.05 V
     - 11.28 ns
     - 10.79 ns

fs at 85 °C and 0.95 V gives the slowest fall of every case run, 0.8 ns more
than slow_cold.

Loop model with the extracted figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run 23 (loop design ``study/sky130/ctcomp/extracted.toml``) runs the loop
model with the extracted delays and a ctcomp sigma of 2.95 mV. It does not
accept the design. The undershoot of the step case reaches 155.8 mV at
slow_cold, above the 150 mV row, and 149.3 mV at tt with VIN = 0.95 V. With
the schematic delays it was 105.7 mV (run 17), about 13 mV for each added ns
of fall delay. Every VOUT error and 39 of 40 offset draws at fast_hot and at
fast_cold still pass. The tile's undershoot row therefore depends on a faster
droop comparator.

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

The extracted cell meets its current at every corner and misses both delay
targets and the offset target. With its extracted delays the loop model
predicts an undershoot above the 150 mV row at slow_cold. At the kit's sf
corner EN_T is stuck low, and fs at 85 °C is slower than slow_cold. The
corners fast_cold and tt at 0.95 V were not simulated on the extracted cell,
and the offset and current were not simulated at sf and fs.
