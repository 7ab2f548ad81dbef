lubsr6 datasheet
================

lubsr6 is a 16-word by 16-bit single-port SRAM macro on SKY130 (sky130A)
for the always-on store of an ultra-low-power SoC. It runs from one supply
of 1.62 to 1.98 V between 0 and 70 C, reads in under 8 ns at 1.62 V, and
holds its data in sleep on a clamped array supply. This page is what you
need to integrate it: the pins and their timing, the figures that it meets
with their margins and the runs that made them, its area and its energy.

The figures come from these sources, and every table says which:

- *extracted*: the whole macro in ngspice with its 16 data columns as the
  column slice drawn in Magic and extracted with its wire capacitance, the
  sequencer's kit cells as Magic extracts them from the kit's layouts with
  the wire loads of its routed block, and the other blocks (decoder,
  replica column, word-line rail, header) as schematics, every net between
  blocks loaded with its wire estimated from the floorplan;
- *schematic*: a bench of one block or of the cell, from its schematic;
- *model*: the timed SystemVerilog model (``rtl/lubsr6_model.sv``), whose
  delays are simulated at the corner by the ``model`` bench;
- *Icarus* and *OpenROAD*: the logic benches of the sequencer, and its
  route by the stock OpenROAD flow with the kit's slow and fast Liberty.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The array supply VDDA is made inside the macro.
   * - CLK
     - input
     - The rising edge starts an access. It may stop low in sleep.
   * - RESET_N
     - input
     - Asynchronous, active low. Puts the macro in sleep and clears the
       control latches. Assert it only between accesses or in sleep (see
       Reset below).
   * - SLEEP
     - input
     - High at a rising edge of CLK with no access puts the macro in sleep;
       low wakes it.
   * - READY
     - output
     - High while the macro accepts accesses. Low in sleep; it rises on the
       fourth rising edge of CLK after SLEEP falls.
   * - EN, WE
     - input
     - Access enable, and write when WE is high. Ignored while READY is low.
   * - ADDR[3:0]
     - input
     - Word address.
   * - DIN[15:0]
     - input
     - Write data. After the rising edge of a write, hold it until CLK
       falls.
   * - DOUT[15:0]
     - output
     - Read data. It holds from one read to the next, through writes and
       through sleep.
   * - TRIM[1:0]
     - input
     - Word-line underdrive trim, static. 2'b10 is the mid code at which
       every figure below is given.

Every input was driven in simulation through a kit buffer
(sky130_fd_sc_hd__buf_2), and every DOUT bit drove a kit inverter and
10 fF of wire.

Operation
---------

ADDR, EN and WE are held in latches that are open while CLK is low and close
at its rising edge. DIN is held in a latch in each write driver that closes
at the rising edge of a write. Both reopen only after the word line and the
write drivers have turned off and precharge has returned.

ADDR, EN and WE may change from 1 ns after a rising edge. After a write,
DIN must be held until the falling edge of CLK. A DIN change 1 ns after the
rising edge of a write corrupts the word at ss_0C_1v62, because the DIN
latch closes only about 1 ns after CLK at that corner. The benches move
ADDR, EN and WE 1 ns after the rising edge, and DIN 1 ns after the rising
edge of a read or at the falling edge of a write (one pass of ``function``
does so at every write, 12.5 ns ahead of the next edge). No shorter setup
or hold was simulated, and none is specified.

A read opens the addressed word line on the underdriven rail VWL. A replica
bitline of 16 cells, driven by a copy of the row driver that is selected in
reads only, falls 16 times as fast as a data bitline. Its detector raises RDONE, which closes the word
line and fires the 16 sense amplifiers. Each sense amplifier cuts its
bitlines off with PMOS switches before its latch fires, and its output
latch drives DOUT until the next read. A write opens the word line at full
VDD and the write drivers pull one bitline of each column low.

Sleep and wake
--------------

The macro goes to sleep at a rising edge of CLK at which SLEEP is high and
no access is requested. READY falls, the PMOS header opens, and a diode
clamp holds VDDA at its retention level, 0.29 to 0.56 V below VDD over the
five corners. The bleed of the word-line rail turns off and the rail floats
between its open switches and the row drivers, which hold every word line
low. CLK may then stop. When SLEEP falls the header connects VDDA to VDD
again at once, without waiting for a clock edge, and READY rises on the
fourth rising edge after that. The first access is taken at the edge after
READY rises.

Reset
-----

RESET_N low puts the macro in sleep and clears the control latches at once.
The array keeps its data and DOUT keeps its last value. A reset in the
middle of a write loses the word being written, and a reset in the middle
of a read may leave DOUT with the old or the new word. The address latches
clear to word 0 at the same moment as the word line and the write drivers
turn off, so a reset during an access may also disturb word 0. That case
was not simulated on transistors, so assert RESET_N only between accesses
or in sleep.

Timing diagrams
---------------

A write of D to word A, taken at edge w, then a read of word B, taken at
edge r, at 40 MHz::

               ____      ____      ____      ____      ____
      CLK     |    |____|    |____|    |____|    |____|    |____
                          ___________________
      EN      ___________/                   \__________________
                          _________
      WE      ___________/         \____________________________
              ___________ _________ _________ __________________
      ADDR    ___________X_A_______X_B_______X__________________
              ___________ ______________ _______________________
      DIN     ___________X_D____________X_______________________
              ____________________________________ _____________
      DOUT    __old_______________________________X_B___________
                                  w         r

ADDR, EN and WE of an access change after the edge before it and are
taken at its own edge. DIN is taken at the rising edge of the write and
held until CLK falls. DOUT changes once, ``t_access`` after edge r, and holds until
the next read.

Sleep and wake::

               ___     ___     ___                                     ___     ___     ___     ___     ___     ___
      CLK     |   |___|   |___|   |___________________________________|   |___|   |___|   |___|   |___|   |___|   |___
                          _______________________________________
      SLEEP   ___________/                                       \____________________________________________________
              __________________                                                                 _____________________
      READY                     \_______________________________________________________________/
                                                                                                  ____________________
      EN      ___________________________________________________________________________________/
                              a                                       1       2       3       4       b

The macro goes to sleep at edge a, where SLEEP is high and EN low. CLK
stops while it sleeps. SLEEP falls with CLK stopped, and READY rises on
edge 4, the fourth rising edge after that. The first access is taken at
edge b, and ``t_wake`` runs from SLEEP falling to its first correct DOUT.
During sleep the inputs other than SLEEP and RESET_N are ignored.

Figures
-------

Every figure in this section comes from ``.ci/run`` on a clean clone of
commit 1d9dd54 (SIGNOFF OPEN, with ``idd`` the only failing row), unless it
names another run. The curves of access time, retention current and trim
levels come from ``make datasheet-runs`` on commit 4e47122, before the
sequencer's kit cells carried their drawn parasitics and before the cuts
in supply current, and were not run again. The limits are
the specification's; the rows marked *own* are the project's. The margin is
the distance from the worst figure to the limit.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 12 18 18

   * - Row
     - Limit
     - Worst figure
     - Margin
     - Worst at
     - From
   * - function, function_typical
     - 0 wrong bits
     - 0
     - 0
     - every corner
     - extracted
   * - t_access
     - 8 ns at 1.62 V
     - 5.28 ns
     - 2.72 ns
     - ss_0C_1v62
     - extracted
   * - t_access_mismatch
     - 8 ns, 10 samples
     - 5.57 ns
     - 2.43 ns
     - ss_0C_1v62, sample 5
     - extracted
   * - read_errors_mismatch
     - 0, 10 samples
     - 0 in 30 runs
     - 0
     - tt, ss and sf at 1.62 V
     - extracted
   * - t_access_stretch (stretch)
     - 5 ns
     - 5.28 ns at nominal devices, 5.57 ns in the mismatch samples, missed
     - none
     - ss_0C_1v62
     - extracted
   * - rsnm
     - 90 mV, mean - 3 sigma
     - 237.9 mV
     - 147.9 mV
     - sf_0C_1v62
     - schematic, 30 samples
   * - wsnm
     - 100 mV, mean - 3 sigma
     - 537.9 mV
     - 437.9 mV
     - sf_0C_1v62
     - schematic, 30 samples
   * - hsnm
     - 120 mV, mean - 3 sigma
     - 322.5 mV
     - 202.5 mV
     - sf_0C_1v62
     - schematic, 30 samples
   * - i_retention
     - 400 nA
     - 9.37 nA
     - 390.6 nA
     - ff_70C_1v98
     - extracted
   * - i_retention_stretch (stretch)
     - 150 nA
     - 9.37 nA
     - 140.6 nA
     - ff_70C_1v98
     - extracted
   * - t_wake
     - 200 ns
     - 129.4 ns at 40 MHz
     - 70.6 ns
     - ss_0C_1v62
     - extracted
   * - sleep_errors
     - 0 wrong bits
     - 0
     - 0
     - every corner
     - extracted
   * - idd
     - 150 uA at tt, 1.8 V
     - 151.4 uA, missed
     - -1.4 uA
     - tt_27C_1v80
     - extracted
   * - model_agreement
     - 15 %
     - 0.52 %
     - 14.5 %
     - fs_70C_1v62
     - model against extracted
   * - logic_bench
     - 0 failed checks
     - 0
     - 0
     - RTL and gates
     - Icarus, model
   * - logic_reset
     - 0 unknown outputs
     - 0
     - 0
     - RTL and gates
     - Icarus
   * - flow_drc
     - 0 violations
     - 0
     - 0
     -
     - OpenROAD
   * - flow_setup_slow, flow_hold_slow
     - 0 ns
     - 0.142, 0.136 ns
     - same
     - ss_n40C_1v60 Liberty
     - OpenROAD
   * - flow_setup_fast, flow_hold_fast
     - 0 ns
     - 0.721, 0.030 ns
     - same
     - ff_n40C_1v95 Liberty
     - OpenROAD
   * - model_access (own)
     - 8 ns at 1.62 V
     - 5.11 ns
     - 2.89 ns
     - ss_0C_1v62
     - model
   * - sa_offset_sigma (own)
     - 12 mV sigma
     - 9.11 mV
     - 2.89 mV
     - tt_27C_1v80, 30 samples
     - schematic
   * - sae_split (own)
     - 72 mV at 1.62 V
     - 573.5 mV
     - 501.5 mV
     - fs_70C_1v62
     - extracted
   * - sae_split_mismatch (own)
     - 72 mV, 10 samples
     - 157.9 mV
     - 85.9 mV
     - ss_0C_1v62, sample 8
     - extracted
   * - bitline_kick (own)
     - 100 mV at 1.62 V
     - 47.1 mV
     - 52.9 mV
     - fs_70C_1v62
     - extracted
   * - rail_drop_mid (own)
     - 150 to 400 mV
     - 255.2 to 324.6 mV
     - 105.2 mV, 75.4 mV
     - sf_0C_1v62, ss_0C_1v62
     - schematic
   * - rail_trim_order (own)
     - 0 steps out of order
     - 0
     - 0
     - every corner
     - schematic
   * - column_read_time (own, slice alone)
     - 3.5 ns
     - 2.90 ns
     - 0.60 ns
     - ss_0C_1v62
     - extracted slice

Read access
~~~~~~~~~~~

At 1.62 V, nominal devices, with the slice extracted. ``t_access`` is the
worst of a read of row 15 and one of row 0, from CLK rising at the pin to
the last DOUT bit at VDD/2. The model's figure and the transistor read that
it is compared with are of row 15 alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_access
     - Split at SAE
     - Kick
     - Model
     - Transistors, row 15
     - Difference
   * - tt_27C_1v80
     - 3.62 ns
     - 820.4 mV
     - 42.3 mV
     - 3.52 ns
     - 3.54 ns
     - 0.49 %
   * - ss_0C_1v62
     - 5.28 ns
     - 646.9 mV
     - 40.1 mV
     - 5.11 ns
     - 5.09 ns
     - 0.33 %
   * - ff_70C_1v98
     - 2.74 ns
     - 1012.1 mV
     - 46.7 mV
     - 2.66 ns
     - 2.66 ns
     - 0.15 %
   * - sf_0C_1v62
     - 4.05 ns
     - 1038.2 mV
     - 42.1 mV
     - 3.90 ns
     - 3.89 ns
     - 0.32 %
   * - fs_70C_1v62
     - 3.36 ns
     - 573.5 mV
     - 47.1 mV
     - 3.31 ns
     - 3.30 ns
     - 0.52 %

The model's access time is the sum of the delays along the self-timed
path, each simulated on its own block at the corner by the ``model`` bench.
Where the nanoseconds go, at 1.62 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to WLEN_N
     - WLEN_N to RDONE (replica)
     - RDONE to SAE
     - SAE to DOUT
     - Sum
     - WLEN_N to word line
   * - tt_27C_1v80
     - 0.434
     - 1.168
     - 0.580
     - 1.339
     - 3.521
     - 0.815
   * - ss_0C_1v62
     - 0.546
     - 2.166
     - 0.743
     - 1.650
     - 5.105
     - 1.384
   * - ff_70C_1v98
     - 0.364
     - 0.701
     - 0.481
     - 1.118
     - 2.664
     - 0.525
   * - sf_0C_1v62
     - 0.439
     - 1.375
     - 0.642
     - 1.445
     - 3.901
     - 1.089
   * - fs_70C_1v62
     - 0.446
     - 0.972
     - 0.552
     - 1.344
     - 3.314
     - 0.613

All delays are in ns. The data word line runs in parallel with the
replica and is not on the path; it must only open before the replica
fires, and it opens 0.2 to 0.8 ns ahead.

.. image:: plots/access_vs_supply.png

The curve is the worst of the two reads of ``read`` at 1.62, 1.8 and
1.98 V at each corner, nominal devices, extracted (``make datasheet-runs``,
recorded in ``doc/results/access_vs_supply.csv``; run on commit 4e47122).

Sleep, wake and retention
~~~~~~~~~~~~~~~~~~~~~~~~~

``sleep`` starts from the settled retention state of its corner, sleeps
for 1 us with CLK stopped, wakes just after a rising edge and reads every
word back with a 40 MHz clock. VDDA drifted by under 0.001 mV in the measuring window at every
corner. The retention row is judged at ff_70C_1v98 alone; the others are
printed. All figures are extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDA in sleep
     - Retention current
     - t_wake
     - Wrong bits
   * - tt_27C_1v80
     - 1.357 V
     - 3.01 nA
     - 126.8 ns
     - 0
   * - ss_0C_1v62
     - 1.088 V
     - 2.29 nA
     - 129.4 ns
     - 0
   * - ff_70C_1v98
     - 1.652 V
     - 9.37 nA
     - 125.9 ns
     - 0
   * - sf_0C_1v62
     - 1.056 V
     - 2.34 nA
     - 128.2 ns
     - 0
   * - fs_70C_1v62
     - 1.335 V
     - 6.72 nA
     - 127.4 ns
     - 0

The t_wake figures are at 40 MHz. READY rises on the fourth rising edge
after SLEEP falls and the first access is taken at the fifth, so t_wake is
at most five clock periods plus the access time. With the worst access
time of the mismatch samples, 5.57 ns at ss_0C_1v62, t_wake stays within
200 ns for a clock period of up to 38.9 ns, that is a clock of 25.7 MHz or
faster. A 25 MHz clock takes it past 200 ns.

.. image:: plots/retention_vs_temp.png

The curve is ``sleep`` at the ff and tt corners at 0, 27 and 70 C
(``make datasheet-runs``, ``doc/results/retention_vs_temp.csv``,
extracted; run on commit 4e47122).

Supply current
~~~~~~~~~~~~~~

``function`` writes and reads a checkerboard and its inverse at 40 MHz,
and averages the supply current over 32 cycles of alternating write and
read. The row is judged at tt_27C_1v80 alone; the others are printed. All
figures are extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Supply current
     - Energy of an access
   * - tt_27C_1v80
     - 1.80 V
     - 151.4 uA
     - 6.81 pJ
   * - ss_0C_1v62
     - 1.62 V
     - 129.3 uA
     - 5.24 pJ
   * - ff_70C_1v98
     - 1.98 V
     - 178.2 uA
     - 8.82 pJ
   * - sf_0C_1v62
     - 1.62 V
     - 131.3 uA
     - 5.32 pJ
   * - fs_70C_1v62
     - 1.62 V
     - 135.5 uA
     - 5.49 pJ

The energy of an access is the supply current times the supply over
40 MHz, the mean of a write and a read. The row ``idd`` is missed by
1.4 uA at tt_27C_1v80. The current of the present design was not split
into write, read and idle cycles. The word-line rail's bleed alone is
11.3 uA at the mid code at tt, 1.8 V (a DC run of the rail alone, outside
CI, schematic), and it flows whenever the macro is awake.

Cell margins
~~~~~~~~~~~~

Mean minus 3 sigma over 30 mismatch samples at 1.62 V, from the cell's
schematic: the read margin with both bitlines held at VDD and the word line
from the rail at the mid code through a row driver, the write margin with a
row driver and a write driver, and the hold margin from DC sweeps at the
VDDA that the header clamp sets under a full array. All three margins are
least at sf_0C_1v62; the read margin at ff_70C_1v98 is within 1 mV of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM
     - Write SNM
     - Hold SNM
   * - tt_27C_1v80
     - 315.4 mV
     - 566.4 mV
     - 437.8 mV
   * - ss_0C_1v62
     - 377.7 mV
     - 563.5 mV
     - 401.9 mV
   * - ff_70C_1v98
     - 238.4 mV
     - 563.5 mV
     - 492.8 mV
   * - sf_0C_1v62
     - 237.9 mV
     - 537.9 mV
     - 322.5 mV
   * - fs_70C_1v62
     - 382.9 mV
     - 545.8 mV
     - 565.2 mV

.. image:: plots/butterflies.png

The butterflies are those of the nominal cell at sf_0C_1v62, where every
margin is least (``tools/datasheet_runs.sh butterflies``,
``doc/results/butterflies/``, schematic; run on commit 4a44fe9). Their
squares are the nominal cell's, above the mean minus 3 sigma of the table.

The cell was sized by the Gamma sweep of ``make gamma`` (tt, 1.62 V,
schematic, run on commit 4a44fe9), recorded in
``doc/results/gamma_tt_1v62.csv``; the choice is
explained in ``doc/cell_sizing.rst``.

.. image:: plots/gamma.png

Word-line underdrive
~~~~~~~~~~~~~~~~~~~~

The rail's drop below VDD at each trim code, from ``rail`` (the rail
alone, DC, in read mode with the bleed on and the row drivers' load,
schematic). The mid code 2'b10 is the one at which every row holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2'b00
     - 2'b01
     - 2'b10
     - 2'b11
   * - tt_27C_1v80
     - 486.6 mV
     - 396.3 mV
     - 321.3 mV
     - 279.6 mV
   * - ss_0C_1v62
     - 422.2 mV
     - 392.1 mV
     - 324.6 mV
     - 289.0 mV
   * - ff_70C_1v98
     - 501.8 mV
     - 391.2 mV
     - 306.8 mV
     - 258.2 mV
   * - sf_0C_1v62
     - 349.5 mV
     - 308.5 mV
     - 255.2 mV
     - 217.7 mV
   * - fs_70C_1v62
     - 457.8 mV
     - 381.0 mV
     - 305.0 mV
     - 266.0 mV

Only the mid code is held to the rows, and no CI run covers the other
codes. At 2'b00 the read access time at ss_0C_1v62 is longer than 8 ns.

.. image:: plots/trim_levels.png

The curve is VDD minus these drops (``make datasheet-runs``,
``doc/results/trim_levels.csv``; run on commit 4e47122).

Area
----

The column slice is drawn: 5.0 by 113.6 um, 568.12 um2, as
``signoff run signoff/lubsr6_column.toml`` reports it. The rest of the
macro is not drawn, so the macro's area is an estimate:

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Basis
   * - 16 data columns
     - 9,090 um2
     - 16 slices side by side, drawn
   * - replica column
     - 570 um2
     - one more slice, the same cells and periphery
   * - row decoder and drivers
     - 830 um2
     - a strip about 12 um wide along the 68.8 um of the 16 rows
   * - sequencer
     - 1,170 um2
     - 407.9 um2 of kit cells (Yosys) at the flow's 35 % placement density
   * - word-line rail
     - 400 um2
     - 264 um2 of decap gate and the diodes, bleed and switches
   * - header and clamp
     - 100 um2
     - PMOS of 20 um and 80 um width with their wells
   * - total
     - about 12,200 um2
     - 0.012 mm2, without the pin ring and power grid

.. image:: plots/lubsr6_column.png

Stability and start-up
----------------------

The macro has no feedback amplifier and no self-biased block. The
underdrive rail is a stack of native diodes from VDD with a bleed set by
geometry, the header clamp is a diode-connected PMOS, and the sense
amplifiers are clocked latches. No stability or start-up row applies.
ngspice devices are noiseless in a transient, so the sense amplifier's
decision noise is not in any figure; its input offset is the mismatch
figure of ``sa_offset``.
