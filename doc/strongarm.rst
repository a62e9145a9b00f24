Clocked comparator
==================

The design
----------

The clocked comparator, the cell ``strongarm``, is the comparator that the
regulator reads once a CLK period. Two instances are used. One compares VOUT
with VREF and sets the direction of the fine loop, and the other compares VOUT
with VREFH and turns coarse switches off. The fine instance's offset moves the
light-load valley of the fine loop, and the droop comparator's offset moves the
droop threshold, so the two offsets share the 10 mV from VREF down to VREFL.
The loop model's targets (``design/sky130/targets.toml``, loop run 7) give each
comparator an offset sigma of 1.4 mV at every corner for that reason.

The cell is a double-tail latch. Its first stage is a wide NMOS input pair on a
clocked tail, whose drains are reset to VDD while CLK is low. Its second stage
is a cross-coupled latch on a PMOS tail of its own, which a clock inverter
turns on. Two NMOS release devices, whose gates are the first stage's drains,
hold the latch outputs at VSS until the drains have fallen. Two inverters
drive each output. VOUT and the references sit only 30 mV to 60 mV below VDD
at the lowest supply, so the inputs drive an NMOS pair. Every device is an
nfet_01v8_lvt or a pfet_01v8_lvt of L = 0.35 µm, and each finger is its own
instance in the schematic. The cell keeps the name strongarm, which the
specification's rows use.

Why the cell is no longer a strong-arm latch
--------------------------------------------

The first release drew a strong-arm latch, in which the input-pair drains are
also the sources of the NMOS latch pair. At VDD = 0.95 V and a common mode of
0.90 V the NMOS latch turns on only when the drains have fallen by about its
threshold, and by then the input pair's drains are within a few tens of mV of
its common source. The pair has left saturation and lost its gain just when
the latch takes over, so the latch's threshold mismatch reaches the input
nearly undivided. Its offset sigma on the extracted layout was 3.66 mV at tt,
6.66 mV at slow_cold and 3.99 mV at fast_hot over 40 samples (``signoff sim
signoff/dldo_sky130.toml offset --corner tt,slow_cold,fast_hot --samples 40``
on commit b022ebb, the last of that design). Scratch runs of a gate shift on
one device at a time, which are not kept, gave each NMOS latch finger a share
of 0.28 at slow_cold on that extracted netlist, or 0.56 for a side of two
fingers, against 1.10 for a side of the input pair. In scratch trials of other
sizes on the schematic, wider NMOS latch devices raised that share at
slow_cold, from 0.57 to 1.24 a side. None of four trials with a wider input
pair or latch, two of them with 1 fF of wiring added across each NMOS latch
device, came below 6 mV there, against 4.1 mV estimated for the design itself
on its schematic.

In the double-tail latch the input pair only has to discharge its drains from
VDD to the release devices' threshold, about 0.4 V at slow_cold, and the tail
node stays below the drains throughout. The pair stays in saturation, and its
gain over that drop divides every share of the second stage.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Evaluates on the rising edge and resets while low
   * - INP
     - input
     - Positive input, VOUT in the regulator
   * - INN
     - input
     - Negative input, VREF or VREFH
   * - OUTP
     - output
     - Rises when INP is above INN at the CLK edge
   * - OUTN
     - output
     - Rises when INN is above INP at the CLK edge
   * - VDD
     - supply
     - Supply, the VIN rail
   * - VSS
     - ground
     - Ground and the substrate guard ring

Normal operation
----------------

While CLK is low, the reset devices hold both input-pair drains at VDD, the
release devices hold both latch outputs at VSS, and the latch tail is off.
Both outputs are low. On the rising edge of CLK the tail turns on and the
input pair discharges its drains, the drain on the side of the higher input
faster. The clock inverter turns the latch tail on. The release device on the
side of the higher input lets go of its output first, that output rises, and
the latch regenerates. With INP above INN, out_p and then OUTP rise. The
decision holds until CLK falls. The losing output stays within a few mV of VSS,
so the control may read the outputs as soon as the winner has risen.

Sizes
-----

The sizes are kept in ``design/sky130/strongarm.toml``, which the schematic
template, the Magic layout and the benches all read. They were written by run
25 of ``ortdroopsizer size --kit sky130 --block strongarm``. Widths are per
finger, and every device is one finger of that width.

.. list-table::
   :header-rows: 1

   * - Part
     - Fingers, each side of a pair
     - Width per finger (µm)
   * - input pair
     - 24
     - 7.575
   * - tail
     - 1
     - 3.770
   * - reset
     - 1
     - 1.000
   * - release
     - 14
     - 4.155
   * - latch PMOS
     - 8
     - 2.425
   * - latch NMOS
     - 1
     - 1.000
   * - latch tail
     - 5
     - 3.880
   * - clock inverter, NMOS and PMOS
     - 1
     - 0.420 and 0.840
   * - first output inverter, NMOS and PMOS
     - 1
     - 0.420 and 0.840
   * - output buffer, NMOS and PMOS
     - 1
     - 0.500 and 1.000

How the sizes are found
-----------------------

The targets come from the loop model's targets file. One cell serves both
instances, so it takes the tighter of their two offset sigmas and decision
times, and of the locked offset rows. The sizing aims at the sigma target
divided by a layout margin of 1.1, so 1.27 mV on the schematic, because the
extracted layout's wiring slows the latch (see The offset model). The mean
current is not a target. It is the cost that the search lowers, and it is
reported against an allowance of 4.5 µA.

The equations start from the offset. The input pair takes three quarters of
the schematic sigma, 0.95 mV, which Pelgrom's law turns into 182 µm a side.
Its fingers come in fours, so that the row can be drawn common-centroid. The
tail is sized in square law for 40 mV of overdrive at slow_cold, with the
tail in triode. The second stage takes the rest of the budget, half each to
the release pair and to the latch PMOS, referred to the input through the
input pair's gain while its drains fall by 0.4 V to the release threshold. In
weak inversion that gain is 12.1 at slow_cold. The release pair is three times
as wide as the latch PMOS, and the latch tail as wide, so that the release
devices hold the outputs against the latch until the drains have fallen.

Optuna then refines seven widths per finger over every corner at fixed finger
counts. For each candidate one ngspice deck per corner measures the decision
delay for a 1 mV input in both directions, the level that the losing output
touches, the mean supply current at 10 MHz, and the share of each pair by a
gate shift (see The offset model). The offset sigma of a candidate is the
Pelgrom sigma of each pair times its measured share, added in quadrature.

.. list-table:: Sizing targets
   :header-rows: 1

   * - Target
     - Value
   * - Offset sigma, by Pelgrom with the measured shares, on the schematic
     - 1.27 mV at every corner
   * - Decision delay for a 1 mV input
     - 28 ns at every corner
   * - Level of the losing output
     - 0.35 V
   * - Mean supply current at 10 MHz
     - lowered, and reported against 4.5 µA

Run 24 refined the first equations with 8 trials, and no candidate met every
target. The best sigma estimate at slow_cold was 1.69 mV. The equation start
had a 4.9 µm tail for 50 mV of overdrive, and its latch PMOS share reached
0.25 at slow_cold, where it gave most of a sigma of 1.80 mV. A 3.1 µm tail held that share near 0.09, so the equations now size
the tail for 40 mV. A candidate with 20 input fingers a side and that tail
read 1.19 mV at slow_cold on the schematic and 1.43 mV over 40 samples on its
extracted layout, which is why the layout margin exists and the input pair
has 24 fingers. Run 25 judged the present equation start alone at every
corner and wrote it, because no design file existed.

.. list-table:: The chosen sizes in run 25, on the schematic
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - Current (µA)
     - Latch PMOS share
     - Release share
     - Offset sigma estimate (mV)
   * - tt
     - 2.19
     - 13.5
     - 0.065
     - 0.104
     - 1.03
   * - slow_cold
     - 2.83
     - 11.1
     - 0.102
     - 0.113
     - 1.11
   * - fast_hot
     - 1.99
     - 21.1
     - 0.050
     - 0.111
     - 1.01

The offset model
----------------

Every device of the kit's nfet_01v8_lvt and pfet_01v8_lvt draws its own
threshold shift under the mismatch models, and nothing else. A shift of a
threshold acts on the trip point as a shift of that device's gate, so the
offset of a sample is a sum over the devices of each one's share times its
shift. The share of a pair is measured by shifting the gates of one side by
10 mV and bisecting for the new trip point. The sigma estimate is then the
Pelgrom sigma of each pair, from the coefficients of
``design/sky130/devices.toml``, times its share, added in quadrature. Devices
common to both sides, the tails and the clock inverter, shift both sides
alike and add nothing, and the output inverters act after the decision.

``python -m ortdroopsizer.blocks.strongarm_offset --kit sky130`` runs the
shares and the estimate of the design at every corner into a run folder. With
``--netlist build/extracted/strongarm.spice`` it shifts the same devices in the
extracted netlist, which it finds by their nets, so that the shares include
the wiring.

The sizing of the first release counted the input pair and the two latch
pairs only, with shares from the schematic. Scratch runs of a gate shift on
each device of copies of that cell's extracted netlist at slow_cold, which are
not kept, found the output reset devices at a share of 0.05 each and the wiring
doubling the NMOS latch share, from 0.145 a finger without the wiring
capacitors to 0.28 with them. A 1 fF capacitor between the drain and the
source nets of each NMOS latch device did most of it. That is why the earlier
estimate was 1.34 times below the measured sigma.

.. list-table:: Estimate against 40 samples, seeds 1 to 40
   :header-rows: 1

   * - Corner
     - Estimate, schematic (run 26)
     - Measured, schematic
     - Estimate, extracted (run 27)
     - Measured, extracted
   * - tt
     - 1.03 mV
     - 1.06 mV
     - 1.10 mV
     - 1.08 mV
   * - slow_cold
     - 1.11 mV
     - 1.14 mV
     - 1.47 mV
     - 1.38 mV
   * - fast_hot
     - 1.01 mV
     - 1.04 mV
     - 1.04 mV
     - 1.09 mV

The measured figures come from ``signoff sim signoff/dldo_sky130.toml offset
--corner tt,slow_cold,fast_hot --samples 40``, with ``--schematic`` for the
schematic. On the extracted netlist the latch PMOS share
at slow_cold is 0.21, against 0.10 on the schematic, because the wiring of the
latch outputs, 7.7 fF between them and 6 fF to 7 fF from each to VSS, slows the
latch. That is the 21% by which the extracted sigma exceeds the schematic's
there. At tt and fast_hot the wiring adds 2% and 5%. Each estimate lies within
15% of its measurement at tt and at slow_cold.

``tests/test_strongarm_offset_model.py`` holds the model to one sample. It
measures the shares at tt, finds the trip point of seed 14 on a test design,
reads every device's delvto draw in that run and in a run without mismatch,
and predicts the trip point from the draws. The device table's Pelgrom
coefficient, which is measured on the constant-current threshold, is 0.89
times the kit's own coefficient of the delvto draw for the pfet_01v8_lvt and
0.99 times for the nfet_01v8_lvt. The prediction converts each draw into a
gate shift by that ratio. One run gave −2.288 mV predicted against
−2.081 mV measured, a miss of 9.9% against a limit of 15%. Without the
conversion the miss was 19%.

Layout
------

``layout/sky130/strongarm.tcl`` draws the cell in Magic on the shared
procedures of ``layout/sky130/lib/`` (see the droop comparator's datasheet,
Layout). The script reads the sizes that ``layout/toml_to_tcl.py`` writes from
the design file, so a new sizing needs no edit to the layout, and it holds only
the cell's rows, verticals, lane plans and ports. The rows are stacked inside a
closed p+ guard ring, which is the only substrate tap and the only VSS, with
the PMOS row on top under its n tap. All seven ports are labelled on metal.

The cell is drawn so that a process gradient across it adds no offset. Each
matched pair is laid out in an order that is its own mirror image, read outward
from the centre line, so that both sides of the pair share one centroid.

.. list-table:: Rows, bottom to top
   :header-rows: 1

   * - Row
     - Devices
     - Order of the matched units
   * - Tail
     - clock_n, tail
     - none
   * - Input
     - input_p, input_n, a dummy at each end
     - common centroid, n2 p2 p2 n2 read outward from the centre, with the
       common source on the centre
   * - Release
     - release_p, release_n, a dummy at each end
     - common centroid, a single p finger at each end and an n pair on the
       centre, since 14 fingers is not a multiple of four
   * - NMOS latch
     - latch_n, inverter_n and buffer_n of each side, a dummy at each end
     - the one finger a side of latch_n alternates about the centre
   * - PMOS
     - reset, latch_p, inverter_p, buffer_p, clock_p, latch_tail, a dummy at
       each end
     - reset on the centre, latch_p split half to each side of it

The layout script prints the centroid of each side as it runs. For the present
sizes the input pair, the release pair and the latch PMOS have both sides on
the centre line, and the reset pair sits on it. The latch NMOS, one finger a
side, has its sides 625 nm either side of it. An odd count of a pair cannot
share one centroid and alternates instead, so the sizing keeps the matched
counts even.

Each row that holds a matched pair has a dummy at both ends, as wide as the
devices beside it, with its gate, source and drain on VSS in the NMOS rows and
on VDD in the PMOS row. The schematic holds the same eight devices in a section
of their own. The sign-off's LVS drops a device with every terminal on one net
from both netlists before matching, so it does not check them.
``tests/test_strongarm_dummies.py`` draws and extracts the cell with Magic and
compares its dummies with the schematic's by model, rail and width, both ways.

The differential nets run on twisted lane pairs that swap at the centre line,
so that each side sees the same wiring. The extracted netlist of the present
sizes (``signoff extract signoff/dldo_sky130.toml strongarm``) gives these
couplings.

.. list-table:: Coupling of the present layout
   :header-rows: 1

   * - Nets
     - Capacitance (fF)
   * - drain_p to out_p, drain_n to out_n
     - 2.04, 1.98
   * - drain_p to out_n, drain_n to out_p
     - 0.47, 0.51
   * - out_p to out_n
     - 7.69
   * - out_p to VSS, out_n to VSS
     - 7.06, 6.09
   * - CLK to out_p, CLK to out_n
     - 0.29, 0.27

Most of drain to out on one side is the fringe between each release gate and
its own drain contacts. The 1 fF more from out_p than from out_n to VSS is the
largest difference between the sides, and it moves the trip point without
mismatch (see Results).

Offset bench
------------

``benches/sky130/offset.sp`` finds the trip point of one mismatch sample within
one ngspice run. It is generated by ``python -m
ortdroopsizer.blocks.strongarm_benches --kit sky130``, which writes the
bisection from the same lines as the sizing deck and the offset model, so the
three searches cannot drift apart. The deck bisects the input difference
between −50 mV and +50 mV about VREF, one 30 ns transient a step with CLK
rising at 10 ns, and prints ``offset_mv``, which is positive when INP must be
higher. A sample that gives no decision, or the wrong one, at either end of the
range stops the run and prints no figure. A middle step that is still undecided
20 ns after the edge ends the search, and its difference is taken as the trip
point.

``benches/sky130/offset_ramp.sp`` is the second method. It ramps the input
difference each CLK cycle and takes the middle between the last OUTN and the
first OUTP decision. ``tests/test_offset_bench.py`` runs both on a test design
with the kit's mismatch models and requires them to agree within 0.5 mV.


Kickback
--------

When CLK rises, a channel forms under the input pair's gates, and its drains
and common source fall to VSS. The gates take that charge from the lines that
drive INP and INN, and give it back when CLK falls. ``python -m
ortdroopsizer.blocks.strongarm_kickback --kit sky130`` simulates one decision
of both instances on the schematic at each corner. The bench holds VOUT at light load through
the switch bank, the 100 pF output capacitor and the 4 Ω strap. The bank is
modelled as 250 Ω, the 50 mV across it at VIN = 0.95 V over the 0.2 mA light
load. The fine instance compares VOUT against VREF behind each of the reference
lines below, and the coarse one against an ideal VREFH. The output impedance of
the receiver's bias block is not specified, so the bench spans a range of lines.

.. list-table:: Reference lines of the kickback bench
   :header-rows: 1

   * - Line
     - Source resistance
     - Decoupling
   * - ideal
     - none
     - none
   * - buffer_100_ohm
     - 100 Ω
     - none
   * - divider_1k_100p
     - 1 kΩ
     - 100 pF
   * - divider_10k_1p
     - 10 kΩ
     - 1 pF
   * - matched_500_ohm_50p
     - 500 Ω
     - 50 pF

Each input pin takes 237 fC at slow_cold, 262 fC at tt and 297 fC at fast_hot
while CLK is high, and both instances take theirs from the output capacitor.
VOUT therefore dips by 3.9 mV, 4.4 mV and 5.0 mV at every CLK rise (run 34).
The trip shift below is the fine instance's trip point behind each line less
its trip point with both lines ideal.

.. list-table:: Trip shift of the fine instance in run 34 (mV)
   :header-rows: 1

   * - Reference line
     - VREF dip at tt
     - tt
     - slow_cold
     - fast_hot
   * - ideal
     - 0
     - 1.56
     - 1.32
     - 1.84
   * - buffer_100_ohm
     - 13.4
     - −1.79
     - −1.15
     - −2.27
   * - divider_1k_100p
     - 2.5
     - 0.85
     - 0.71
     - 1.03
   * - divider_10k_1p
     - 134
     - no decision
     - −48.9
     - no decision
   * - matched_500_ohm_50p
     - 4.5
     - 0.20
     - 0.13
     - 0.24

With an ideal VREF, VOUT's dip reaches one input only, and the trip point moves
up by 1.3 mV to 1.8 mV. That moves the fine loop's valley up, away from VREFL,
but the droop comparator sees the dip itself, up to 5 mV toward VREFL at every
CLK rise. A stiff buffer without decoupling overshoots the other way, and a weak
divider without decoupling leaves no decision within ±50 mV. The kick becomes
common mode when VREF dips as VOUT does. A line of 500 Ω and 50 pF has VOUT's
time constant and half its capacitance, for the charge of one instance, and it
leaves 0.13 mV to 0.24 mV. The tile must therefore give the fine instance's VREF
pin a line matched to VOUT's in this way. The coarse instance sees the same dip
against VREFH, which this bench holds ideal, so VREFH needs the same care. The
dip on VOUT stays, and it belongs to the tile's offset budget. Both are open
items of the tile in ``signoff/pending``.

``tests/test_strongarm_kickback.py`` runs the bench at tt and holds three
figures to hand figures. The channel charge W L C_gg (VREF − V_T) of one side
is 212 fC against 262 fC measured, since the overlap charge of the drains' fall
is left out. Two pins' charge on 100 pF is a dip of 5.24 mV against 4.43 mV,
since the bank returns part of it while CLK is high. The mean of VOUT's dip
while the input pair integrates is 1.50 mV against a trip shift of 1.56 mV.

Noise
-----

The comparator's noise is measured in the time domain, since a clocked
comparator has no static operating point for a .noise analysis. ``python -m
ortdroopsizer.blocks.strongarm_noise --kit sky130`` adds a 0 V source to the
common net of each side of the input, release and latch pairs, and a noise
current across that side with the density 2 q I of the current that the source
carries. That is the channel noise of a device in weak inversion, and it is
zero while a device is off. Each current is a trnoise source of 50 ps samples
scaled by the side's own current, so that it follows the side through the
decision. Each decision is a transient of its own from the reset state. The
command runs 150 decisions with the input one hand sigma above the noiseless
trip point and 150 one hand sigma below it, and the two fractions of OUTP
decisions give the sigma through the normal distribution. The decks run the
schematic with fixed seeds, but ngspice's trnoise does not repeat between runs,
so a rerun moves the figure by about its standard error.

The hand estimate counts the input pair alone. A side that passes the charge Q
while it integrates carries shot noise of variance q Q, so the difference of
the two sides' charges has a variance of 2 q Q. An input difference moves that
difference by the pair's charge gain, which gives σ = √(2 q Q) / gain. A
noiseless deck measures Q on the INP side from the CLK edge until its drain has
fallen by 0.4 V, and the gain from two decisions 0.5 mV either side of the trip
point over the same window. In weak inversion the gain would be Q / (n kT/q).
The measured gain is about half of that. The tail node sits near 0.8 V at the
CLK edge in every charge deck, so the pair starts at a large overdrive while
the tail pulls that node down, and the charge it passes then carries less gain
than in weak inversion. The share of each phase was not measured.

.. list-table:: Input-referred noise sigma (µV)
   :header-rows: 1

   * - Corner
     - Charge of one side (fC)
     - Charge gain (fC/mV)
     - Weak inversion, by hand
     - Hand
     - Input pair noisy (run 36)
     - Every pair noisy (run 35)
   * - tt
     - 175.5
     - 2.460
     - 48.9
     - 96.4
     - 89 ± 7
     - 98 ± 9
   * - slow_cold
     - 167.7
     - 2.596
     - 45.6
     - 89.3
     - 88 ± 8
     - 86 ± 7
   * - fast_hot
     - 185.0
     - 2.220
     - 56.9
     - 109.7
     - 99 ± 8
     - 100 ± 8

The second stage adds no noise that 150 decisions a side can resolve. The
noise sigma of about 0.1 mV adds less than 0.3% to an offset sigma of 1.4 mV
in quadrature. ``tests/test_strongarm_noise.py`` runs 100 decisions a side at
tt with the input pair noisy, and holds the sigma within a factor of 0.6 to 1.6
of the hand figure.

Results
-------

The figures below come from ``signoff run signoff/dldo_sky130.toml`` on the
extracted layout, with 40 fixed-seed mismatch samples at each corner that a row
names. The report is ``build/signoff/dldo_sky130/report.json``. The locked rows
sample tt, and the project's two rows sample the other corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
     - Result
   * - offset_sigma
     - sigma at most 5 mV
     - tt
     - 1.08 mV
   * - offset_spread
     - mean ± 3 sigma within ±15 mV
     - tt
     - −3.09 mV to 3.40 mV
   * - strongarm_offset_sigma_corners
     - sigma at most 5 mV
     - slow_cold, fast_hot
     - 1.38 mV and 1.09 mV
   * - strongarm_offset_sigma_budget
     - sigma at most 1.4 mV
     - tt, slow_cold, fast_hot
     - 1.08 mV, 1.38 mV and 1.09 mV
   * - drc, lvs, pex
     - clean
     - none
     - clean, 120 devices and 7 ports matched
   * - strongarm.area_um2
     - none
     - none
     - 1289.2 µm²
   * - strongarm.wiring_fF
     - none
     - none
     - 163.8 fF

The budget row holds at slow_cold by 0.02 mV over these 40 samples. A 40-sample
sigma is uncertain by about ±22% at 95% confidence, so the row is met but its
margin is not proven. Without mismatch the extracted cell trips 0.19 mV high at
tt and 0.34 mV high at slow_cold (run 27), because out_p carries about 1 fF
more wiring to VSS than out_n.

The narrow-input fault
----------------------

The planted fault ``tests/faults/strongarm_input_narrow.patch`` narrows the INN
side of the input pair by 20%, from 7.575 µm to 6.060 µm a finger. Under it
offset_spread reads −11.02 mV to −3.72 mV, inside the ±15 mV row, so the fault
is not caught. It is listed in ``signoff/pending``.

The fault moves the mean by −7.5 mV, and the row leaves 11.6 mV of margin to
the design. In weak inversion a 20% width error moves the trip point by about
n kT/q ln(1/0.8), 8 mV at tt, whatever the size. A move of 11.6 mV needs an
I/gm of about 52 mV, which is about 100 mV of overdrive in square law. The
input pair's gain over the drains' fall would drop by more than half, and the
second stage's shares would grow by as much. At 50 mV of overdrive the
equation start of run 24 already had a sigma estimate of 1.80 mV at slow_cold.
The offset budget wins, and the design is not weakened to catch the fault.

Skewed process corners
----------------------

Copies of the offset deck without mismatch and of the sizing's decision deck
were run on the extracted netlist with the kit's sf and fs parameter sets and
the wiring corner named below. These runs are not kept.

.. list-table::
   :header-rows: 1

   * - Process, temperature, VDD, wiring
     - Trip point without mismatch (mV)
     - Delay up / down (ns)
     - Mean current at 10 MHz (µA)
   * - sf, 0 °C, 0.95 V, high
     - 0.24
     - 4.02 / 3.72
     - 12.8
   * - sf, 27 °C, 1.00 V, high
     - 0.20
     - 3.40 / 3.22
     - 14.1
   * - sf, 85 °C, 1.05 V, low
     - 0.18
     - 3.12 / 3.02
     - 16.2
   * - sf, 85 °C, 0.95 V, high
     - 0.19
     - 3.86 / 3.72
     - 15.1
   * - fs, 0 °C, 0.95 V, high
     - 0.21
     - 3.94 / 3.80
     - 14.7
   * - fs, 27 °C, 1.00 V, high
     - 0.20
     - 3.56 / 3.46
     - 17.2
   * - fs, 85 °C, 1.05 V, low
     - 0.20
     - 3.48 / 3.40
     - 26.5
   * - fs, 0 °C, 1.05 V, low
     - 0.19
     - 3.04 / 2.94
     - 16.0

The cell decides at every skewed corner, and the losing output stays below
11 mV. No stage ratios a PMOS against an NMOS in a static way, so the skewed
sets move the trip point by less than 0.1 mV from tt. The offset sigma was not
sampled at these corners.

Limits of this release
----------------------

The mean supply current is 21.1 µA at fast_hot on the schematic (run 25) and
26.5 µA at fs, 85 °C and 1.05 V on the extracted layout, against 0.5 µA for each
comparator in the quiescent budget of the regulator and the sizing's allowance
of 4.5 µA. Most of it is the charge of the input pair's gates and drains, which
the offset budget makes 4.5 times wider than the first release's, and the
leakage of the latch tail while it is off. Two instances take more than 40 µA
of the 50 µA quiescent row at fast_hot, so the tile's quiescent budget has to be
redone with this figure before the tile is assembled.

The offset is sampled at VREF only. The coarse instance compares against VREFH,
20 mV higher. A copy of the offset deck without mismatch at a common mode of
0.920 V gave trip points of 0.19 mV, 0.35 mV and 0.15 mV at tt, slow_cold and
fast_hot on the extracted netlist, within 0.02 mV of those at VREF. Its sigma
was not sampled. The 40-sample sigma at slow_cold meets the budget row by less
than its own uncertainty.
