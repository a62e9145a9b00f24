TSPC latch and tri-state selector
=================================

The design
----------

Sixteen TSPC latches and sixteen tri-state selectors take the coarse switch
gates from the coarse DFFs when VOUT falls below VREFL, and turn one more
coarse switch on every t_bit until VOUT is back above VREFL. Bit i of the
chain is one latch and one selector, side by side at one pitch, and the
selector drives the gate of coarse switch i.

* **tspc_latch** holds the latch bit Q, high when its switch is to be on.
  While EN_TRI is set it copies its own DFF bit B, so that a droop always
  starts from the code that drives the switches and reset clears the chain
  through the DFFs. While EN_T is low, Q rises as soon as D, the previous
  latch's Q, is high. Latch 0 takes a constant on. With EN_T high and
  EN_TRI clear the latch holds Q on a weak keeper.
* **tri_selector** drives the coarse gate G from the DFF bit while EN_TRI
  is set and from the latch while it is clear, each through a tri-state
  inverter. Its pull-downs end on VGL, the gate-low level of the switch
  bank. It also holds its own copy of the EN_TRI flag.

The latch's first stage is a plain inverter of D, and its second stage
pulls Q up through two PMOS devices, one gated by the inverter and one by
EN_T. A bit therefore costs two gate delays, and a latch whose D is
already high at the droop turns on one stage after EN_T falls. The second
stage has no clocked pull-down. In a thermometer code a latch whose D is
low is low itself, so a clear device pulls Q low whenever D is low, and
only the rise waits for EN_T. A tracking stage copies B onto Q while
EN_TRI is set, and it is cut by EN_T low at once, so that it never fights
the chain.

The flag is a set-reset latch of two lvt NAND gates. EN_T low clears it by
its level and holds it clear, and only SET_N low sets it, with EN_T high.
Each selector holds its own copy, so that each copy drives only its own
bit and no EN_TRI wire runs along the row. All sixteen copies take the
same EN_T and SET_N. The control must hold SET_N low for at least 5 ns at
t3 and during reset, and only while EN_T is high. A SET_N still low when
EN_T rises again would set the flag at that recovery and give the latch
code back to the DFFs.

The latch side's pull-down in the selector is not gated by the flag. A
latch that turns on pulls its gate down without waiting for the flag,
which clears about 1.5 ns after EN_T at slow_cold. While the flag is set
the latch copies its DFF bit, so both sides then agree. The DFF side's
pull-up is three PMOS devices in series and weak, so that it gives way at
once to a latch that turns on. The keeper is on only while the flag is
clear. The tracking stage then never fights it, and the first new bit of
a droop rises before the flag has cleared and so before the keeper is on.

Every device is an nfet_01v8_lvt or a pfet_01v8_lvt of L = 0.35 µm. Parts
that sit off in steady state with the full supply across them are two
devices in series, which cuts their leakage.

Ports
-----

.. list-table:: tspc_latch
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - input
     - Chain input, the previous latch's Q. Latch 0 takes VDD
   * - B
     - input
     - The latch's own coarse DFF bit
   * - Q
     - output
     - Latch bit, high to turn the coarse switch on, to the selector and the next latch
   * - ENT
     - input
     - EN_T from the droop comparator, low during a droop
   * - TRI, TRI_N
     - input
     - EN_TRI and its inverse from the bit's selector
   * - VDD
     - supply
     - Supply, the VIN rail
   * - VSS
     - ground
     - Ground

.. list-table:: tri_selector
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - B
     - input
     - The coarse DFF bit of this switch
   * - Q
     - input
     - The latch bit of this switch
   * - G
     - output
     - Gate of the coarse power switch, low to turn it on
   * - ENT
     - input
     - EN_T, which clears the flag while it is low
   * - SET_N
     - input
     - Set of the flag from the control, low at t3 and during reset
   * - TRI, TRI_N
     - output
     - EN_TRI and its inverse, to the bit's latch
   * - VGL
     - supply
     - Gate-low level of the switch bank, the source of both pull-downs of G
   * - VDD
     - supply
     - Supply, the VIN rail
   * - VSS
     - ground
     - Ground, and the substrate under the VGL devices

Normal operation
----------------

While the coarse DFFs own the gates, EN_TRI is set, every latch copies its
DFF bit, and each selector drives its gate from the DFF bit. A step of the
coarse code moves one gate, and the latch follows its bit within a few
nanoseconds. The gates follow the DFF code alone, since the latch side only
pulls a gate down where the DFF bit is high too.

When VOUT falls below VREFL, EN_T falls. The latch at the edge of the code,
whose D is already high, turns on one stage later, and each latch above it
turns on one bit time after the one below. The flag clears within the flag
time, which hands the pull-up of every gate to the latches, and turns the
keepers on.

When EN_T rises at t2, every latch holds its bit on its keeper, and the
selectors keep the gates on the latches. The control writes the latch code
into the coarse DFFs, and at t3 it pulls SET_N low. The flag sets, and the
DFFs own the gates again with the same code. A new droop before t3 finds
the flag already clear and goes on from the held code.

Special cases
~~~~~~~~~~~~~

* Reset holds SET_N low, so the flag is set and the latches copy the start
  code. A droop present at reset release is served as any other, because
  EN_T low clears the flag by its level.
* The gate-low level lifts the source of both pull-downs of G at the fast
  corners. The latch then pulls its gate down with much less overdrive, and
  the hand-off grows at fast_hot (Results).

Benches
-------

Two plain signoff decks lie under ``benches/sky130/``. They are generated by
``python -m ortdroopsizer.blocks.chain_benches --kit sky130`` from the same
functions that the sizing uses. Both hold EN_T, SET_N and the DFF bits as
sources with 0.2 ns edges, load each selector with the gate of a coarse
switch of the loop model's width (41.6 µm, about 117 fF), and tie VGL to
VSS, which is the gate-low level at slow_cold and sf_cold.

.. list-table::
   :header-rows: 1

   * - Deck
     - Prints
     - What it does
   * - ``tspc_chain.sp``
     - ``handoff_ns``, ``bit_ns``, ``flag_ns``, ``dff_on_ns``,
       ``dff_off_ns``, ``rtz_ok``, ``keep_ok``, ``code_frozen``,
       ``enable_load_ff``, ``current_ua``, ``vgl_ua``
     - Sixteen bits. Reset sets the flags at a DFF code of 5, bit 5 steps
       up, and the code walks down one bit every 5 ns to 2. A droop of 4 ns
       follows, then the write-back samples the latch outputs into the DFF
       stand-ins 20 ns after the recovery, and SET_N pulses 30 ns after
       that. The run stops with an error when the droop moves no gate.
   * - ``tspc_hold.sp``
     - ``hold_ns``, ``sag_mv``
     - Two bits, one holding a low level and one a high level. A droop of
       5 ns clears the flags, then the neighbours take the pattern that
       leaks most against each level, and the hold lasts to 1 µs. The run
       stops with an error when the latches do not reach their levels with
       the flag clear.

The figures are measured on the gates and the latch outputs as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``handoff_ns``
     - EN_T falling through half the supply to gate 2, the first new gate,
       falling through the middle of its swing
   * - ``bit_ns``
     - The time from gate 2 to gate 7 over five
   * - ``flag_ns``
     - EN_T falling to EN_TRI of bit 2 falling through half the supply
   * - ``dff_on_ns``, ``dff_off_ns``
     - A step of DFF bit 5 up and then down to its gate crossing the
       middle of its swing
   * - ``rtz_ok``
     - 1 when the gate code followed the DFF code up to 6 and down to 2,
       gate 2 was off before the droop, and the droop turned gate 2 on
       before gate 3
   * - ``keep_ok``
     - 1 when the gate code froze above 2 at the recovery and held that
       value to the end, through the write-back and the t3 edge, with the
       flag clear until t3 and set after it
   * - ``enable_load_ff``
     - The charge that EN_T's source gives through its fall, over the supply
   * - ``current_ua``, ``vgl_ua``
     - Mean current from VDD and into VGL over 7 ns with the code at 2, 21 ns
       after the last DFF step
   * - ``hold_ns``
     - From the end of the droop until either held level leaves its band,
       20% of the supply from its rail. A level that never leaves gives the
       whole window of 984.8 ns, which is then a lower bound
   * - ``sag_mv``
     - The largest departure of either held level from its rail after the
       pattern

``tests/test_chain_benches.py`` runs both decks on behavioural stand-ins of
known timing, whose latch outputs cross half the supply 0.347 ns after
their cause, and on three planted stand-ins. A latch that follows its DFF
bit up but never down gives ``rtz_ok`` = 0, a flag that EN_T sets again as
it rises gives ``keep_ok`` = 0, and latches that never take the chain stop
the chain deck. A latch with 100 nA into 100 fF gives the hold time of its
band within 0.5 ns.

How the sizes are found
-----------------------

``ortdroopsizer size --kit sky130 --block tspc_latch`` and ``--block
tri_selector`` start from equations and refine the cell's widths with Optuna
in a short form of the chain deck: a DFF step up and down, a steady code of
2, a droop of 4 ns and a hold. The other cell is read from its design file.
Both cells are judged at tt, slow_cold, fast_hot, sf_cold and fs_hot, and
each net of both cells carries the wiring capacitance of the cells' last
extraction in ``build/extracted/``.

* The selector's pull-down discharges half the swing of the coarse gate in
  half the hand-off, by square law at slow_cold.
* The chain stage charges Q half way in the other half, through two PMOS
  devices in series, and the input inverter takes the rest of the bit time
  to pull X down. The two load each other, so they are solved together.
* Each constant-current time is multiplied by 1.75, the ratio of a
  fanout-of-one inverter's delay at slow_cold to its constant-current
  estimate.
* The keeper holds a low level within 5% of the supply against the off
  chain and tracking devices at fs, 85 °C and 1.05 V, where an off
  pfet_01v8_lvt leaks 0.53 µA per µm.
* The DFF side turns its gate on in 3 ns and off in 5 ns at slow_cold, and
  the flag clears in 1 ns.

.. list-table:: Limits of the sizing at every corner
   :header-rows: 1

   * - Figure
     - Limit
     - Why
   * - Bit time
     - 0.5 ns
     - The loop model's t_bit (run 7)
   * - Hand-off
     - 0.5 ns
     - The loop model's hand-off delay (run 7)
   * - Flag time
     - 2 ns
     - Half the droop comparator's rise delay in the loop model, the
       shortest that EN_T can stay low
   * - DFF step, each way
     - 10 ns
     - A tenth of the CLK period
   * - Held level's departure
     - 10% of the supply
     - Half the hold bench's band

The cost adds the slower of bit time and hand-off over its target, the
row's current at its worst corner over 3 µA, EN_T's load over the 122 fF
that the droop comparator's delay bench drives, and the gate area over
100 µm², with ten times each relative miss.

The sizes of ``design/sky130/`` come from sizing runs 10 (latch) and 11
(selector). No candidate of either run met every limit with the wiring
counted, so each file holds the run's cheapest candidate, copied from its
run folder.

.. list-table:: Sizing attempts
   :header-rows: 1
   :widths: 18 42 40

   * - Runs
     - What was sized
     - Result
   * - 5, 6, 7 and 9
     - Both cells in turn on the schematic, first without junction areas,
       then with them
     - Every limit met on the schematic (run 9: bit time 0.474 ns at
       sf_cold and hand-off 0.47 ns at slow_cold). The extracted layout of
       the sizes of runs 7 and 9 gave 0.664 ns, 0.65 ns and a flag time of 5.59 ns at slow_cold in a
       ``signoff sim`` of the chain bench, so the wiring was added to the
       sizing
   * - 10
     - The latch, with junction areas and each net's wiring from the last
       extraction
     - No candidate met every limit. The cheapest: 0.522 ns, 0.51 ns and a
       flag time of 4.18 ns (the selector of run 9) at slow_cold
   * - 11
     - The selector beside run 10's latch, the same way
     - No candidate met every limit. The cheapest: 0.544 ns at sf_cold,
       0.51 ns and 2.04 ns at slow_cold

Across the trials of runs 7 and 10, the row's current at fs_hot falls only
from about 22 µA to 15 µA as the slower of bit time and hand-off goes from
0.50 ns to 0.58 ns. Most of the floor is the leakage of parts that are not
searched.

Layout
------

``layout/sky130/tspc_latch.tcl`` and ``tri_selector.tcl`` draw the cells in
Magic from their design files, on the shared procedures of
``layout/sky130/lib/``. Each cell is one NMOS row with its gates facing up
and one PMOS row with its gates facing down, inside a closed p+ ring. Both
cells are padded to the same height of 14 µm, set once in
``layout/sky130/chain_pitch.tcl``, so that a bit's latch and selector abut
and the next bit stacks on top. A part wider than 4 µm is drawn as the
fewest fingers of at most 4 µm, and a cell that needs more than the pitch
stops the build. D, B, Q, ENT, TRI, TRI_N, G and SET_N are labelled on
metal2, VDD on the n tap, VSS on the ring and VGL on its metal1 track. VGL
is not tied to the ring.

.. list-table:: Cells of the signoff run
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - DRC, LVS and extraction
   * - tspc_latch
     - 231.8 µm²
     - 36.8 fF
     - clean, 23 devices and 8 ports match
   * - tri_selector
     - 148.9 µm²
     - 23.9 fF
     - clean, 20 devices and 10 ports match

Sixteen bits take 16 × (231.8 + 148.9) = 6,091 µm², of which the rows need
12.1 µm of the latch's 14 µm pitch.

Results
-------

The signoff run of ``signoff/dldo_sky130.toml`` ran both decks on the
extracted layout, with Magic's capacitance on every net.

.. list-table:: Extracted layout, signoff run
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - hold_ns (the whole window)
     - 984.8
     - 984.8
     - 984.8
     - at least 200, tspc_hold
   * - sag_mv
     - 21.0
     - 21.5
     - 23.9
     -
   * - bit_ns
     - 0.414
     - 0.584
     - 0.336
     - at most 0.5, stretch row tspc_bit
   * - handoff_ns
     - 0.400
     - 0.550
     - 0.370
     - at most 0.5, stretch row tspc_handoff
   * - flag_ns
     - 1.39
     - 2.14
     - 1.04
     - at most 2, stretch row tspc_flag
   * - dff_on_ns
     - 2.15
     - 2.75
     - 2.40
     - at most 10, tspc_step_up
   * - dff_off_ns
     - 5.55
     - 4.83
     - 4.98
     - at most 10, tspc_step_down
   * - rtz_ok, keep_ok
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, tspc_return_to_zero and tspc_keep
   * - code_frozen
     - 11
     - 9
     - 14
     -
   * - enable_load_ff
     - 339
     - 295
     - 410
     -
   * - current_ua, 16 bits
     - 0.16
     - 0.16
     - 12.7
     -

The bit time, the hand-off and the flag time miss their limits at
slow_cold on the layout. The schematic meets them with 14% to 49% of
margin, and the wiring and the drawn junctions take it.

Run 14 of the chain benches ran both decks on the schematic, with the
junction areas of the templates and no wiring, at the specification's
corners and the skewed corners.

.. list-table:: Schematic, run 14
   :header-rows: 1

   * - Corner
     - handoff_ns
     - bit_ns
     - flag_ns
     - dff_on_ns
     - dff_off_ns
     - current_ua
     - hold_ns
     - sag_mv
   * - tt
     - 0.32
     - 0.312
     - 0.72
     - 1.96
     - 4.86
     - 0.081
     - 984.8
     - 6.8
   * - slow_cold
     - 0.42
     - 0.430
     - 1.03
     - 2.43
     - 5.49
     - 0.010
     - 984.8
     - 7.5
   * - fast_hot
     - 0.31
     - 0.264
     - 0.58
     - 2.16
     - 4.00
     - 9.24
     - 984.8
     - 15.8
   * - sf_cold
     - 0.39
     - 0.432
     - 0.94
     - 1.32
     - 5.33
     - 0.006
     - 984.8
     - 5.1
   * - fs_hot
     - 0.38
     - 0.298
     - 0.71
     - 2.72
     - 4.97
     - 22.4
     - 984.8
     - 47.1

rtz_ok and keep_ok are 1 at every corner. Run 13 ran both decks at the 20
crossings of the five process corners with 0 °C and 85 °C and with 0.95 V
and 1.05 V. Both decks ended with figures at every crossing, and rtz_ok,
keep_ok and hold_ns held everywhere. The worst figures among them were a
hand-off of 0.46 ns at fs, 85 °C, 0.95 V, a bit time of 0.432 ns at sf,
0 °C, 0.95 V, a flag time of 1.03 ns at ss, 0 °C, 0.95 V, a current of
22.4 µA at fs, 85 °C, 1.05 V, and a held level 55.1 mV from its rail at
fs, 85 °C, 0.95 V.

Current
~~~~~~~

The row of sixteen bits draws leakage only in steady state, and most at
the hot end of the fast PMOS corners: 9.2 µA at fast_hot and 22.4 µA at
fs_hot on the schematic (run 14), and 12.7 µA at fast_hot on the layout
(signoff run), with the code at 2. Its worst corner is fs at 85 °C and
1.05 V. A scratch copy of the sizing deck at fast_hot, not kept, read the
drain current of every PMOS device on VDD. The chain stages took 5.3 µA of
its 9.2 µA: the edge latch's single off device, and the two-device stacks
of every latch above the edge. The sixteen copies of the flag took 2.1 µA,
and the tracking and keeper enables most of the rest. The gate-low level
takes 0.28 µA at fast_hot and 0.65 µA at fs_hot from the selectors' off
pull-ups.

EN_T load
~~~~~~~~~

EN_T drives the chain stage's enable device and the tracking stage of every
latch and the flag of every selector. Its load is 295 fF at slow_cold and
410 fF at fast_hot on the layout (signoff run), where the droop
comparator's delay bench drives 122 fF. The droop comparator must be sized
for this load.

Checks against hand calculations
--------------------------------

Run 14 held one figure of each kind against a hand calculation or a second
measurement. ``tests/test_chain_benches.py`` runs the same checks on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second figure
   * - Bare low level, without its keeper, rising through the middle half
       of its band at fast_hot
     - 1.18 ns
     - 1.02 ns from 12.5 fF and the 1.29 µA of the off chain and tracking
       devices
   * - Held low level with the keeper at fast_hot
     - 15.8 mV
     - 14.2 mV, where the keeper's triode current meets that leakage
   * - Bit time at slow_cold
     - 0.430 ns on the gates
     - 0.424 ns on the latch outputs
   * - Hand-off at slow_cold
     - 0.42 ns
     - 0.416 ns by ngspice's trig and targ measure

A bare node loses its level about a hundred times faster than the hold
row allows, so the keeper carries the whole of tspc_hold.

The gate-low level
------------------

The benches tie VGL to VSS. Run 14 ran the chain again with VGL at the
loop model's level of each corner, VIN less its gate drive (run 7).

.. list-table:: Chain with the gate-low level, run 14
   :header-rows: 1

   * - Corner
     - VGL
     - handoff_ns
     - bit_ns
     - dff_on_ns
   * - tt
     - 0.176 V
     - 0.53
     - 0.304
     - 4.44
   * - fast_hot
     - 0.456 V
     - 3.29
     - 0.154
     - 9.24

At fast_hot the selector's NMOS pull-down has VDD − VGL = 0.59 V on its
gate and its source lifted above the substrate, so it turns the first gate
on ten times later than with VGL at VSS. The bit time looks shorter only
because each gate has less to swing. The switch bank and its generator
must give the pull-downs their overdrive at the fast corners, for example
with a PMOS pull-down beside the NMOS one, or the loop model must take the
longer hand-off there. The DFF side's turn-on, 9.24 ns at fast_hot, also
comes close to its 10 ns there.

What was not run
----------------

* The benches at the gate-low level of sf and fs, which the loop model has
  not tabulated.
* Mismatch samples of the latch or the flag.
* A whole chain with its EN_T driven by the droop comparator's own output
  stage.
