Strong-arm comparator
=====================

The design
----------

The strong-arm comparator is the clocked comparator of the regulator. Two
instances are used. One compares VOUT with VREF and sets the direction of the
fine loop, and the other compares VOUT with VREFH and turns coarse switches off.
The cell is drawn once and sized by ``ortdroopsizer size``.

The circuit is a strong-arm latch with an NMOS input pair, because VOUT and the
references sit only 30 mV to 60 mV below VDD at the lowest supply. A clocked
NMOS tail starts the evaluation. Cross-coupled NMOS and PMOS pairs regenerate
the decision on the inner nodes out_p and out_n, and four PMOS devices reset
the inner nodes and the input-pair drains to VDD while CLK is low. Two
inverters drive the outputs. Every device is an nfet_01v8_lvt or a
pfet_01v8_lvt of L = 0.35 µm, and each finger is its own instance in the
schematic.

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

While CLK is low, both outputs are low and the cell draws only leakage. On the
rising edge of CLK the input pair discharges the two drains at a rate set by
the input difference, the latch takes over, and one output rises. The decision
holds until CLK falls. The losing output can glitch while the latch resolves a
small input, so the control must read the outputs once they have settled. With
a 1 mV input the decision comes within 5 ns at every corner.

Sizes
-----

The sizes are kept in ``design/sky130/strongarm.toml``, which the schematic
template, the Magic layout and the benches all read. They were written by run
11 of ``ortdroopsizer size --kit sky130 --block strongarm``.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Width per finger (µm)
   * - tail
     - 1
     - 0.890
   * - input pair, each side
     - 8
     - 5.055
   * - NMOS latch, each side
     - 2
     - 0.825
   * - PMOS latch, each side
     - 1
     - 0.895
   * - reset, each of four
     - 1
     - 1.740
   * - output inverter NMOS
     - 1
     - 1.000
   * - output inverter PMOS
     - 1
     - 2.000

How the sizes are found
-----------------------

The equations start from the offset. The input pair is sized by Pelgrom's law
from the kit's A_VT in ``design/sky130/devices.toml`` for 80% of the offset
budget. The tail is sized, in square law, to run the pair at 50 mV of
overdrive, where gm/I is near its largest, and its headroom is checked at
slow_cold. The NMOS latch takes the rest of the budget, divided by the gain of
the input pair during integration.

Optuna then refines five widths per finger over every corner, 16 candidates in
one ngspice deck per corner. For each candidate the deck measures the decision
delay for a 1 mV input in both directions, the level that the losing output
touches, the mean supply current at 10 MHz, and the input-referred share of
each latch pair. A share is found by shifting one latch gate by 10 mV and
bisecting for the new trip point. The offset sigma of a candidate is then the
Pelgrom sigma of each pair times its measured share, added in quadrature.

The square-law share of the NMOS latch was 0.046. The measured shares were
0.17 at tt and 0.30 at slow_cold, so the latch is sized by the measured figure.

.. list-table:: Sizing targets, at every corner
   :header-rows: 1

   * - Target
     - Value
   * - Offset sigma, by Pelgrom with the measured shares
     - 3.75 mV, so that 3 sigma is three quarters of the spread row
   * - Decision delay for a 1 mV input
     - 5 ns
   * - Level of the losing output
     - 0.35 V
   * - Mean supply current at 10 MHz
     - 4.5 µA

.. list-table:: The chosen sizes in run 11
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - Current (µA)
     - NMOS latch share
     - Offset sigma estimate (mV)
   * - tt
     - 2.75
     - 1.71
     - 0.173
     - 2.73
   * - slow_cold
     - 4.86
     - 1.54
     - 0.295
     - 3.67
   * - fast_hot
     - 2.11
     - 3.27
     - 0.232
     - 3.15

A tighter target of two thirds of the spread row was tried in runs 9 and 10.
No candidate that decided within 5 ns at slow_cold came below 3.6 mV there.

Layout
------

``layout/sky130/strongarm.tcl`` draws the cell in Magic from the same design
file, on the shared procedures of ``layout/sky130/lib/`` (see the droop
comparator's datasheet, Layout). The script holds only the cell's rows, lane
plans and ports. The tail, the input pair, the NMOS latch with the output
NMOS, and the PMOS devices in an n-well sit in four rows. Every row but the tail is built of
two mirror halves, and the input pair alternates drain-sharing finger pairs.
The p and n nets change tracks at the centre, so both sides see the same
wiring. A closed p+ ring on local interconnect and metal 1 is the only
substrate tap and the only VSS, and it reaches in beside each NMOS row. All
seven ports are labelled on metal.

Offset bench
------------

``benches/sky130/offset.sp`` finds the trip point of one mismatch sample within
one ngspice run. It bisects the input difference between −50 mV and +50 mV
about a 0.900 V common mode, one 30 ns transient per step, and prints
``offset_mv``, which is positive when INP must be higher. A sample that gives
no decision, or the wrong one, at either end of the range stops the run and
prints no figure. A middle step that is still undecided 20 ns after the edge
ends the search, and its difference is taken as the trip point.

``benches/sky130/offset_ramp.sp`` is the second method. It ramps the input
difference by 0.05 mV each CLK cycle and takes the middle between the last
OUTN and the first OUTP decision. ``tests/test_offset_bench.py`` runs both on
the schematic with the kit's mismatch models and requires them to agree within
0.5 mV. For the sizes above, seed 11 gave −3.693 mV by bisection and −3.618 mV
by the ramp, and seed 14 gave −3.351 mV and −3.476 mV.

Results
-------

The figures below come from ``signoff run signoff/dldo_sky130.toml`` on the
extracted layout, at tt with 40 fixed-seed mismatch samples. The report is
``build/signoff/dldo_sky130/report.json``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - offset_sigma
     - sigma at most 5 mV
     - 3.66 mV
   * - offset_spread
     - mean ± 3 sigma within ±15 mV
     - −11.13 mV to 10.81 mV
   * - drc, lvs, pex
     - clean
     - clean, 31 devices and 7 ports matched
   * - strongarm.area_um2
     - none
     - 253.8 µm²
   * - strongarm.wiring_fF
     - none
     - 40.2 fF

The measured sigma is 1.34 times the estimate of the sizing at tt. The estimate
leaves out the reset devices, the output inverters and the wiring of the
extracted layout.

The planted fault ``tests/faults/strongarm_input_narrow.patch`` narrows the INN
side of the input pair by 20%. It moves the mean offset by about −5 mV, and
offset_spread then reads −15.89 mV to 5.99 mV, outside the ±15 mV row.
The margin of that catch is small. The input pair runs at low overdrive, where
a width error moves the trip point much less than a threshold error does.

Limits of this release
----------------------

The mean supply current is 3.3 µA at fast_hot, against 0.5 µA for each
comparator in the quiescent budget of the regulator. An operating point of the
schematic at fast_hot gives 0.87 µA of leakage with CLK low and 1.84 µA with
CLK high after a decision, so about 1.4 µA of the mean is leakage. The
smallest candidates of run 5 still drew 2.1 µA there. The tile's quiescent
row has to carry the difference, and the budget is redone when the tile
exists. The cell is simulated for offset
at tt only by the sign-off, because the offset rows take their samples at the
typical corner. Kickback onto VREF and input-referred noise are not simulated
yet.
