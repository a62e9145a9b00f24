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
template, the Magic layout and the benches all read. They are the equation
start of run 41 of ``ortdroopsizer size --kit sky130 --block strongarm``, taken
over from the run folder (see How the sizes are found). Widths are per finger,
and every device is one finger of that width.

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
     - 2.100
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
tail is sized in square law for 30 mV of overdrive at slow_cold, with the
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
0.25 at slow_cold, where it gave most of a sigma of 1.80 mV. A 3.1 µm tail held
that share near 0.09, so the equations were changed to size the tail for 40 mV.
A candidate with 20 input fingers a side and that tail read 1.19 mV at
slow_cold on the schematic and 1.43 mV over 40 samples on its extracted layout,
which is why the layout margin exists and the input pair has 24 fingers. Run 25
judged that equation start alone at every corner and wrote it, with a 3.77 µm
tail, because no design file existed.

That design met the budget row over the sign-off's 40 samples, 1.38 mV at
slow_cold, but 120 samples of its extracted layout gave 1.52 mV there, and the
offset model estimated 1.47 mV (run 37). The layout's wiring doubled its latch
PMOS share at slow_cold, from 0.10 to 0.21. Scratch candidates on the schematic,
which are not kept, cut that share with a narrower tail and raised it with a
narrower latch tail. Each step down in either width lowered the current. The
equations now size the tail for 30 mV, which gives 2.1 µm. Run 41 judged that
start alone at every corner. The sizing did not write it, because its cost
counts the current, 27.6 µA at fast_hot against 21.1 µA, and the schematic's
sigma, which does not see the wiring. The offset budget outweighs the current,
so the candidate was copied over the design file from the run folder. Optuna
was not run on these equations, because its cost would trade the margin that
the wiring needs for current.

.. list-table:: The chosen sizes in run 41, on the schematic
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - Current (µA)
     - Latch PMOS share
     - Release share
     - Offset sigma estimate (mV)
   * - tt
     - 3.29
     - 18.0
     - 0.043
     - 0.101
     - 1.00
   * - slow_cold
     - 4.14
     - 14.1
     - 0.059
     - 0.108
     - 1.02
   * - fast_hot
     - 3.05
     - 27.6
     - 0.038
     - 0.109
     - 0.99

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
``--netlist build/signoff/dldo_sky130/netlists/strongarm.spice``, the netlist
that the sign-off extracts, it shifts the same devices in the extracted
netlist, which it finds by their nets, so that the shares include the wiring.

The sizing of the first release counted the input pair and the two latch
pairs only, with shares from the schematic. Scratch runs of a gate shift on
each device of copies of that cell's extracted netlist at slow_cold, which are
not kept, found the output reset devices at a share of 0.05 each and the wiring
doubling the NMOS latch share, from 0.145 a finger without the wiring
capacitors to 0.28 with them. A 1 fF capacitor between the drain and the
source nets of each NMOS latch device did most of it. That is why the earlier
estimate was 1.34 times below the measured sigma.

The model was first held to the run 25 design, whose 3.77 µm tail gave the
second stage a larger share.

.. list-table:: Estimate against 40 samples, seeds 1 to 40, run 25 design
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
schematic. On the extracted netlist of that design the latch PMOS share at
slow_cold was 0.21, against 0.10 on the schematic, because the wiring of the
latch outputs, 7.7 fF between them and 6 fF to 7 fF from each to VSS, slows the
latch. Each estimate lay within 15% of its measurement at tt and at slow_cold.
With 120 samples the extracted sigma was 1.09 mV, 1.52 mV and 1.05 mV, which
led to the present sizes.

.. list-table:: Estimate against measurement, present design
   :header-rows: 1

   * - Corner
     - Estimate, schematic (run 43)
     - 40 samples, schematic
     - Estimate, extracted (run 46)
     - 40 samples, extracted
     - 120 samples, extracted
   * - tt
     - 1.00 mV
     - 1.04 mV
     - 1.01 mV
     - 0.73 mV
     - 0.88 mV
   * - slow_cold
     - 1.02 mV
     - 1.06 mV
     - 1.05 mV
     - 0.76 mV
     - 0.92 mV
   * - fast_hot
     - 0.99 mV
     - 1.03 mV
     - 1.01 mV
     - 0.72 mV
     - 0.87 mV

The latch PMOS share at slow_cold is now 0.059 on the schematic and 0.073 on
the extracted netlist. On the schematic each estimate lies within 4% of its
40-sample measurement. On the extracted netlist the first 40 seeds draw low.
The two netlists name and order their devices differently, so the same seeds
do not give them the same draws. Seeds 41 to 120 alone, from the pooled variances, give about
0.95 mV, 0.99 mV and 0.94 mV, 6% below the estimates. A 40-sample sigma is
uncertain by about ±22% at 95% confidence, so the extracted 40-sample figures
do not resolve a 15% agreement on their own.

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
The charge comes over 8 ns to 12 ns, while the bank returns it with a time
constant of 25 ns. VOUT therefore dips by 3.4 mV, 4.0 mV and 4.6 mV at every CLK
rise (run 45).
The trip shift below is the fine instance's trip point behind each line less
its trip point with both lines ideal.

.. list-table:: Trip shift of the fine instance in run 45 (mV)
   :header-rows: 1

   * - Reference line
     - VREF dip at tt
     - tt
     - slow_cold
     - fast_hot
   * - ideal
     - 0
     - 1.32
     - 1.11
     - 1.58
   * - buffer_100_ohm
     - 7.2
     - −0.42
     - −0.12
     - −0.64
   * - divider_1k_100p
     - 2.4
     - 0.67
     - 0.55
     - 0.82
   * - divider_10k_1p
     - 116
     - no decision
     - −42.7
     - no decision
   * - matched_500_ohm_50p
     - 4.0
     - 0.07
     - 0.05
     - 0.11

With an ideal VREF, VOUT's dip reaches one input only, and the trip point moves
up by 1.1 mV to 1.6 mV. That moves the fine loop's valley up, away from VREFL,
but the droop comparator sees the dip itself, up to 4.6 mV toward VREFL at
every CLK rise. A stiff buffer without decoupling overshoots the other way, and a weak
divider without decoupling leaves no decision within ±50 mV. The kick becomes
common mode when VREF dips as VOUT does. A line of 500 Ω and 50 pF has VOUT's
time constant and half its capacitance, for the charge of one instance, and it
leaves 0.05 mV to 0.11 mV. The tile must therefore give the fine instance's VREF
pin a line matched to VOUT's in this way. The coarse instance sees the same dip
against VREFH, which this bench holds ideal, so VREFH needs the same care. The
dip on VOUT stays, and it belongs to the tile's offset budget. Both are open
items of the tile in ``signoff/pending``.

``tests/test_strongarm_kickback.py`` runs the bench at tt and holds three
figures to hand figures. The channel charge W L C_gg (VREF − V_T) of one side
is 212 fC against 262 fC measured, since the overlap charge of the drains' fall
is left out. The deck also prints the arrival time, twice the time until half
of the charge has come. Two pins' charge flowing evenly over those 8.9 ns out
of 100 pF, which the bank refills through 250 Ω, gives a dip of 4.41 mV against
3.98 mV. The mean of VOUT's dip while the input pair integrates is 1.23 mV
against a trip shift of 1.32 mV.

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
     - Input pair noisy (run 52)
     - Every pair noisy (run 51)
   * - tt
     - 170.4
     - 2.554
     - 49.7
     - 91.5
     - 87 ± 7
     - 95 ± 9
   * - slow_cold
     - 163.3
     - 2.765
     - 46.2
     - 82.7
     - 78 ± 7
     - 85 ± 8
   * - fast_hot
     - 179.5
     - 2.274
     - 57.7
     - 105.5
     - 81 ± 6
     - 100 ± 8

With every pair noisy the sigma is 9% to 24% higher than with the input pair
alone. That is within about two standard errors, so 150 decisions a side do not
resolve the second stage's part. The noise sigma of about 0.1 mV adds less than
1% to an offset sigma of 0.9 mV in quadrature. ``tests/test_strongarm_noise.py``
runs 100 decisions a side at tt with the input pair noisy, and holds the sigma
within a factor of 0.6 to 1.6 of the hand figure.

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
     - 0.73 mV
   * - offset_spread
     - mean ± 3 sigma within ±15 mV
     - tt
     - −2.03 mV to 2.33 mV
   * - strongarm_offset_sigma_corners
     - sigma at most 5 mV
     - slow_cold, fast_hot
     - 0.76 mV and 0.72 mV
   * - strongarm_offset_sigma_budget
     - sigma at most 1.4 mV
     - tt, slow_cold, fast_hot
     - 0.73 mV, 0.76 mV and 0.72 mV
   * - drc, lvs, pex
     - clean
     - none
     - clean, 120 devices and 7 ports matched
   * - strongarm.area_um2
     - none
     - none
     - 1224.8 µm²
   * - strongarm.wiring_fF
     - none
     - none
     - 163.0 fF

The sign-off's 40 samples draw low on this netlist (see The offset model).
``signoff sim signoff/dldo_sky130.toml offset --corner C --samples 120`` runs
the same bench over 120 samples at corner C. It gives 0.88 mV, 0.92 mV and
0.87 mV at tt, slow_cold and fast_hot, and offset_spread at tt reads −2.53 mV
to 2.75 mV. The budget row then holds with 0.48 mV of margin at
slow_cold, where the run 25 design read 1.52 mV. Without mismatch the extracted
cell trips 0.07 mV high at tt and 0.08 mV high at slow_cold (run 46), which the
wiring's asymmetry between out_p and out_n leaves after the input pair's gain.

The narrow-input fault
----------------------

The planted fault ``tests/faults/strongarm_input_narrow.patch`` narrows the INN
side of the input pair by 20%, from 7.575 µm to 6.060 µm a finger. Under it
offset_spread reads −11.02 mV to −4.02 mV, inside the ±15 mV row, so the fault
is not caught. It is listed in ``signoff/pending``.

The fault moves the mean by −7.7 mV, and the row leaves 13.0 mV of margin to
the design. In weak inversion a 20% width error moves the trip point by about
n kT/q ln(1/0.8), 8 mV at tt, whatever the size. A move of 13.0 mV needs an
I/gm of about 58 mV, which is about 115 mV of overdrive in square law. The
input pair's gain over the drains' fall would drop by more than half, and the
second stage's shares would grow by as much. At 50 mV of overdrive the
equation start of run 24 already had a sigma estimate of 1.80 mV at slow_cold.
The offset budget wins, and the design is not weakened to catch the fault.

Skewed process corners
----------------------

The sizing's deck, with its trip point search and its decision transient, was
run on the extracted netlist of the sign-off with the kit's sf and fs
parameter sets. This scratch run is not kept.

.. list-table::
   :header-rows: 1

   * - Process, temperature, VDD
     - Trip point without mismatch (mV)
     - Delay up / down (ns)
     - Mean current at 10 MHz (µA)
   * - sf, 0 °C, 0.95 V
     - 0.08
     - 4.70 / 4.60
     - 15.0
   * - sf, 27 °C, 1.00 V
     - 0.07
     - 4.25 / 4.19
     - 17.0
   * - sf, 85 °C, 1.05 V
     - 0.07
     - 4.23 / 4.19
     - 20.8
   * - sf, 85 °C, 0.95 V
     - 0.08
     - 5.18 / 5.12
     - 19.0
   * - fs, 0 °C, 0.95 V
     - 0.06
     - 5.32 / 5.28
     - 21.0
   * - fs, 27 °C, 1.00 V
     - 0.07
     - 4.93 / 4.89
     - 24.5
   * - fs, 85 °C, 1.05 V
     - 0.07
     - 4.98 / 4.94
     - 35.5
   * - fs, 0 °C, 1.05 V
     - 0.06
     - 4.15 / 4.12
     - 23.0

The cell decides at every skewed corner, and the losing output stays below
11 mV. No stage ratios a PMOS against an NMOS in a static way, so the skewed
sets move the trip point by less than 0.02 mV from tt. The offset sigma was not
sampled at these corners.

Limits of this release
----------------------

The mean supply current is 27.6 µA at fast_hot on the schematic (run 41) and
35.5 µA at fs, 85 °C and 1.05 V on the extracted layout, against 0.5 µA for each
comparator in the quiescent budget of the regulator and the sizing's allowance
of 4.5 µA. Most of it is the charge of the input pair's gates and drains, which
the offset budget makes 4.5 times wider than the first release's, the current
that the latch and the release devices share while the drains fall, and the
leakage of the latch tail while it is off. The narrower tail of run 41 slows
the fall and adds 6.5 µA at fast_hot to the run 25 design. Two instances take
more than the 50 µA quiescent row at fast_hot and, with the droop comparator,
at tt too, so the tile's quiescent budget has to be redone with this figure
before the tile is assembled.

The sign-off samples the offset at VREF only. The coarse instance compares
against VREFH, 20 mV higher. The offset model on the extracted netlist at a
common mode of 0.920 V (run 50) gives the same trip points as at VREF, 0.07 mV,
0.08 mV and 0.07 mV, and sigma estimates of 1.01 mV, 1.05 mV and 1.01 mV at tt,
slow_cold and fast_hot, within 0.01 mV of those at VREF. No mismatch samples
were run at VREFH.
