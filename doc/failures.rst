Design failures
===============

Each failure met while the macro was built is kept here with its cause and
its fix. All of them were seen in schematic simulation at tt_27C_1v80 unless
the entry names another corner.

Simulation set-up
-----------------

Operating point of the whole macro never finished
   With the default sparse solver the first operating point of the macro ran
   for many minutes without converging. The macro was moved to the KLU
   solver (``options = "klu"`` in the sign-off configuration), which finds it
   in seconds.

Nodesets left cells metastable
   The benches first preset the stored words with ``.nodeset``. On the
   second operating point of the first hold SNM bench, ngspice settled all
   272 array cells at Q = QB (about 0.42 V), which drew about 2.3 uA
   through the clamp and pulled VDDA down to 1.03 V. The first sleep bench
   fell into the same metastable point from its nodesets. The sleep bench
   now holds the cells and VDDA with ``.ic`` for its operating point. The hold
   SNM bench takes both butterfly curves from one transient with two cells
   under test, so one operating point serves the whole run.

A short transient step slowed every run
   A print step of 20 ps also set the largest internal step, so the 1.8 us
   function run took far longer than needed. The print step is now 1 ns and
   the largest step is left to the simulator.

The function bench drove each pattern one cycle late
   The generated stimulus changed ADDR and DIN one cycle after the cycle that
   the checker expected, so every read was compared with its neighbour's
   word. The generator now places each input change just after the rising
   edge of the cycle that uses it.

A measure on an expression failed
   ``meas ... find`` on an expression of two vectors is not supported by
   ngspice 45 and voided the run. Each bench now measures single node
   voltages and forms the expression afterwards with ``let``.

Hold SNM bench lifted VDDA
   A forcing ramp from 0 to VDD drove the forced node above VDDA, so the
   cell's pull-up carried current back into VDDA and the retention level
   rose by about 0.1 V during the sweep. The ramp now ends at the present
   VDDA. The bench prints the lowest VDDA of the sweeps as ``vdda_low_v``,
   because the fight current of a forced node still lowers VDDA through
   the high-impedance clamp, which makes the figure conservative.

The rail bench gave one drop for every trim code
   The first ``rail`` bench kept the supply in a ``let`` vector, which lived
   in the plot of the first operating point. After the next ``op`` it was
   gone, every ``alter`` of the trim sources failed, the four codes gave the
   same drop and ``trim_order_errors`` read 3. The supply is now held in a
   ``set`` variable.

A deck split by block settled at another operating point
   To measure the retention current by block, the supply of each block was
   given its own 0 V source. Both gmin steppings then failed, and source
   stepping settled at VDDA 1.6463 V, still drifting by -1.75 mV and reading
   16.9 nA. Every node is now given a ``.nodeset`` from the first time point
   of the unsplit deck.

A standalone operating point ignored the cell presets
   ``op`` on its own does not apply ``.ic``, so the cells were free and VDDA
   came out at 1.269 V when the node sets above were first taken. They are
   now read from a 10 ps transient, which does apply ``.ic``. Node sets on
   nets that a voltage source drives made ngspice stop with "doAnalyses: out
   of memory" and are left out.

Parallel runs of one bench emptied each other's folders
   Two ``signoff sim`` runs of the same bench share
   ``build/signoff/NAME.sim.BENCH`` and each empties it at its start. Runs
   side by side now get their own ``--out`` folder.

Circuits
--------

Underdrive diode dropped too much
   A low-threshold diode (nfet_01v8_lvt with its body on VWL) in
   ``lubsr6_wl_rail`` dropped about 0.5 V at the bleed current in a simulation of the
   rail (schematic), which is outside the 0.15 to 0.40 V window. The diode legs use the
   native device, whose drop sits inside the 0.15 to 0.40 V window at every
   trim code.

Write driver latch node floated
   A node of the DIN latch was left undriven while the latch was closed, and
   its leakage flipped the held bit within a few hundred nanoseconds. The
   latch now holds its state with a feedback inverter.

VRAIL held up in sleep by its own switch driver
   In the first landing the word-line rail drew 58.8 nA in sleep at
   ff_70C_1v98. The cause was not the 17 row drivers, which draw under
   0.06 nA from VRAIL, but the two off pull-ups (W 1, L 0.15) of the NAND
   that drives the read switch, working against its output held low, at
   29.4 nA each. BLEED_EN is now a third input of both switch NANDs, so in
   sleep both switch gates go high and VRAIL floats between the open
   switches and the row drivers. The rail then draws 0.06 nA.

Sequencer
---------

RTL simulation needed the kit's cell models
   The RTL instantiates kit buffers and delay cells for the timing chain, so
   Icarus stopped on unknown modules. The logic target compiles the kit's
   functional Verilog models with the RTL as well as with the gates.

Layout
------

The column slice is drawn by ``layout/lubsr6_column.tcl`` and its leaf
scripts. These failures were met while drawing it and were found by
signoff's DRC and LVS (``signoff extract`` and ``signoff run --only drc``).

Every shape came out twice its size
   Magic's ``box values`` defaulted to lambda (0.01 um) in the headless run,
   so the first bitcell was drawn at twice its size. The drawing procedures
   now set ``units microns`` before they read or set the box.

The column's bounding box was 200 times too large
   A FIXED_BBOX property on the leaves wrote a boundary in the wrong units,
   and the slice area read 3.39e6 um2. The property is gone, and each cell
   is placed by its origin with ``getcell ... child 0 0 parent X Y``.

A label search reused an old box
   After another cell was loaded, ``findlabel`` failed because the box was
   in the other cell's coordinates, and the copy of the port label landed
   where the last one had. The column script now sets a box in the loaded
   cell before it searches.

Pass-gate end cap too close to the pull-down (poly.4)
   The pass gate's poly end cap sat 0.06 um from the wider pull-down
   diffusion. The diffusion step and the Q and QB contacts were moved
   0.02 um outwards.

Contact and via enclosures
   The equalizer's local interconnect ended flush with its contacts (li.5),
   met1 pads enclosed their mcon too little (met1.4, met1.5), and 0.2 um met2
   wires were narrower than their 0.26 um vias. Each was widened or
   extended to the rule.

Gate neck (poly.2)
   A 0.115 um neck sat between a gate contact pad and the 0.25 um PMOS gate.
   The wide part of the gate now starts at the pad.

Small DIN pad (met1.6)
   The DIN pad was under the minimum met1 area and was widened.

Unequal bitline capacitance
   In the first extraction BL carried 15.0 fF and BLB 13.7 fF, because BL ran
   beside the steady DLE line and BLB beside D_BUF, which follows DIN during
   reads. VDDA moved to the 3.5 um track, DLE and its complement now run
   beside both bitlines, and the data nets run between the straps. The
   extraction now gives 14.98 fF and 14.84 fF.
