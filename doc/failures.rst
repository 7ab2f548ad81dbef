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

Sequencer
---------

RTL simulation needed the kit's cell models
   The RTL instantiates kit buffers and delay cells for the timing chain, so
   Icarus stopped on unknown modules. The logic target compiles the kit's
   functional Verilog models with the RTL as well as with the gates.
