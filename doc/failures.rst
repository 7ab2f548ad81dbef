Design failures
===============

Each failure met while the macro was built is kept here with its cause and
its fix. All of them were seen in simulation at tt_27C_1v80 on the schematic
unless the entry names another corner or the extracted slice.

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
   VDDA. The bench then printed the lowest VDDA of the sweeps as
   ``vdda_low_v``, because the fight current of a forced node still lowered
   VDDA through the high-impedance clamp.

The cell margins were overstated
   Three faults together raised the margins, most at sf_0C_1v62 (nominal
   devices). The write mode of ``tools/snm.py`` split a written cell's
   curves at the diagonal and returned the gap there (702 mV), while the
   narrowest gap, off the diagonal, holds a square of 567 mV. ``rsnm`` held
   the bitlines only through the precharge PMOS, so in the DC sweep the
   forced cell pulled the low bitline down to 0.09 V and the read disturb
   was mostly gone (432.5 against 315.6 mV with both bitlines at VDD).
   ``hsnm`` took its curves from a 100 ns ramp that a cell at the retention
   level does not follow, so QB rose above VDDA and the cell flipped late
   (459 against 350 mV in DC at the clamped VDDA). The tool now takes the
   narrowest gap beyond the lobe that is left, the read bench holds both
   bitlines at VDD, and the hold bench sweeps in DC on a source set to the
   VDDA that the clamp gives the array. Mean minus 3 sigma at sf_0C_1v62
   went from 409.7, 623.9 and 433.0 mV to 237.9, 537.9 and 322.5 mV. The
   first DC hold bench, with 272 separate array cells held by nodesets,
   took 10 to 19 minutes a run under signoff's HSPICE-compatible mode; the
   array's low nodes are now tied to VSS and its cells grouped by 34
   (m=34), which gives VDDA within 0.1 mV in 3 s a run.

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

Vectors of the offset bench were lost between analyses
   The offset bench made its vectors after the first ``op``, and the next
   ``tran`` dropped them with that plot, so the bisection read an invalid
   expression. Every vector is now made before the first analysis and only
   updated later. A variable name with a dot (``$trial.decision``) was
   also read as part of the name, so the measured decision is copied into
   a plain vector.

Presetting every cell made ``read`` slower
   A ``read`` that started awake from 256 preset cells took 103 s of CPU
   against 65 s for the deck that writes its two words, with 40% fewer
   time points, and 87 s with only the low nodes preset (schematic column).
   With the extracted slice, presetting only the low nodes of the two rows
   that ``read`` reads, 32 cells, left the operating point as fast as
   before, and skipping the two write cycles took the run at ss_0C_1v62
   from 65 s to 47 s. ``read`` now reads the two preset rows.

The wake at 40 MHz cost half of ``read``
   Of the 79 s of CPU of ``read`` at ss_0C_1v62 (extracted), 44 s went to
   the operating point and the four wake cycles at 25 ns. ``read`` now
   starts awake, with RESET_N high in the operating point, a 1 ns reset
   pulse and four clock edges 3 ns apart, and takes 65 s.

Gear integration was slower and moved the figures
   ``.options method=gear`` on ``read`` at ss_0C_1v62 took 80 s of CPU
   against 65 s and gave 548 mV of split at SAE against 467 mV, and
   4.76 against 4.66 ns of access time. The benches keep the default
   trapezoidal method. The difference is a reminder that the split at SAE
   carries tens of millivolts of integration error.

The output step capped the offset bench's time step
   ``tran 10p 4n`` limits ngspice's largest step to 10 ps, so each of the
   ten trials of ``sa_offset`` took at least 400 steps. With a 50 ps
   output step the offsets of six samples at tt were the same to the last
   digit and a run took 6 s instead of 15 s.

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

Isolation alone left a large kick
   With PMOS isolation switches in front of the input pair, the inputs sat
   at 0.5 to 0.8 V after the latch decided. When SAE fell, about 0.4 ns
   before precharge returned, the switches reconnected them and dragged the
   high bitline down by 316 to 337 mV. A restore PMOS now pulls the high
   input back to VDD once the latch has decided, and the kick is 49 to
   62 mV.

The restore PMOS raised the offset
   Gated straight from the latch outputs, the restore devices turned on
   during the common-mode phase, when both outputs pass a PMOS threshold,
   and their mismatch reached the floating inputs. The offset sigma rose
   from 6.1 to 11.5 mV. They are now gated after the set and reset
   inverters, at 7.0 mV.

Replica and detector could not bring the split near 0.2 V
   A one-stage detector and 16 active replica cells took the split at SAE
   at tt from 1413 to 615 mV, but the delay from RDONE through the
   sequencer's gates to SAE, times the bitline slew, sets a floor of
   several hundred millivolts. Shortening that path in the sequencer is
   not done.

Systematic offset in the drawn sense amplifier
   The first extracted sense amplifier had +24.9 mV of offset against
   about 0 mV on the schematic. X_L had two end drain terminals against
   one for X_R (about +32 mV alone), and the gate straps, the X_R met1
   column and the SAED track over the pair were unequal. The pair is now
   two strips (X_L A TAIL B X_R and X_R B TAIL A X_L), and the straps and
   tracks are matched. The extracted offset is -3.8 mV at tt, and most
   of what is left comes from 2.60 against 2.68 fF on OUT_L and OUT_R.

The replica ran ahead of the extracted word line
   The replica word line was driven by one inverter from WLEN_N, which
   skipped two stages of the row driver to win time. With the slice
   extracted, the data word line carries 22.4 fF of wire against the 10 fF
   estimate, and at ss_0C_1v62 SAE fired with 3 to 4 mV of split, so reads
   failed. A row-driver copy with the extracted word-line load fixed it
   (435 mV at ss_0C_1v62, at least 125 mV in every mismatch sample).

Supply current over its limit with the extracted slice
   With all 16 columns extracted, ``idd`` was 163.3 uA at tt_27C_1v80
   against a limit of 150 uA, where the schematic gave 122.9 uA. A copy of
   ``read`` with a 0 V source in each block's supply (tt, 1.8 V, one write
   and one read cycle, extracted) found the sense amplifiers at 7 uA each
   over a read cycle, about 170 fC a read, spread over many nodes (SAED
   20 fF, the reset of X_L, X_R and one output, the set and reset drivers,
   the NOR latch), and the sequencer's drivers at 31 and 22 uA, almost all
   of it the precharge, write-driver and row-driver gates that they drive.
   The mends: the bleed's extra leg of ``lubsr6_wl_rail`` went from L 6 to
   L 16 (14.9 to 9.2 uA at the mid code at tt), and later back to L 10
   (11.3 uA, see below), the sequencer's drivers
   from buf_8 to buf_4 (WLEN_N, PRE_N, SAE) and from buf_4 to buf_2 (WMODE,
   HDR_N), the precharge devices from W 1 to W 0.5 and the equalizer from
   W 0.84 to W 0.42, the write driver's pull-downs from W 2 to W 1, the
   row driver's WLEN_N device from W 1.5 to W 1, and the sense amplifier
   lost the PMOS resets of X_L and X_R. The X nodes now reset to a
   threshold below VDD through the latch NMOS, and the offset sigma
   (``sa_offset``, 30 samples at tt, schematic) went from 6.97 to
   6.36 mV. ``function`` at tt with the slice extracted then gave
   145.1 uA before the row-driver change.

A sharper SAED edge saved nothing
   The SAED inverter of the sense amplifier was widened (PMOS 0.84/0.25 to
   1.68/0.15, NMOS 0.42 to 0.84) in a copy of the extracted slice, on the
   guess that its slow edge let the reset PMOS and the tail conduct
   together. The charge per read on the slice alone went from 149 to
   153 fC, so the change was not kept.

A long bleed lost the rail's operating point at ss
   With the base bleed of ``lubsr6_wl_rail`` at L 20 instead of L 10,
   ``rail`` at ss_0C_1v62 printed a drop of 1620 mV at the mid code and
   two trim steps out of order: the operating point had VWL at 0 V. The
   base bleed stays at L 10.

VWL not back at its level after a wake at fs_70C_1v62
   With the bleed's extra leg at L 16, ``sleep`` at fs_70C_1v62 found VWL
   and VRAIL 28.8 mV above their awake level at the first word line after
   the wake (the bench allows 20 mV), so it counted two errors and printed
   no wake time. In sleep the bleed is off and VWL rises toward VDD, and
   at wake the bleed alone brings it down on the 1.03 pF decap. The same
   run gave 18.6 mV with the leg at L 12 and 13.4 mV at L 10, which is
   kept, for about 2 uA more supply current at tt.

Retention doubled when the precharge shrank
   After the precharge devices went to W 0.5, ``sleep`` at ff_70C_1v98
   gave 21.7 nA instead of 9.5 nA. With precharge off in sleep, the
   replica bitline settled at 0.40 V, where the leakage of its 16 access
   devices met the narrower pull-ups, and the detector's NMOS (0.42/1)
   half opened against its PMOS: the replica drew 12.6 nA in a copy of
   the deck split by block. A first guess, the row-driver copy of the
   replica with its PMOS stack held on in sleep, was gated with HDR_N and
   changed nothing, so it was taken out again. The detector now has a
   footer NMOS gated by BLEED_EN, off in sleep, and ``sleep`` gives
   9.56 nA.

Sequencer
---------

RTL simulation needed the kit's cell models
   The RTL instantiates kit buffers and delay cells for the timing chain, so
   Icarus stopped on unknown modules. The logic target compiles the kit's
   functional Verilog models with the RTL as well as with the gates.

The clock tree builder entered the delay chain
   With the stock settings, the OpenROAD flow's clock tree step built trees
   inside the kit delay cells that order the end of a write, and stopped
   on their don't-touch nets. ``flow/config.mk`` names CLK as the only
   clock net for the tree (``CTS_ARGS``).

The timer cuts the latch-enable loop where it likes
   The address latches close on CLK and reopen after the delayed PRE_N, so
   the netlist has a loop through the latches' enable. OpenSTA breaks such
   loops from the netlist alone and ignores ``set_disable_timing``: beside
   the cut at ``pre_delay`` that the SDC asks for, it also disables two arcs
   of the gate that drives ``pre_n_core``. The paths into PRE_N from
   ``en_q`` and from the end-of-write chain are therefore not timed by the
   flow bench. Not fixed: holding the latches through their data input
   instead of their enable would remove the loop, and was not tried. The
   order at the end of a write is shown by ``function`` on transistors at
   every corner.

Kit models have no gate delay
   The kit's functional Verilog gives every cell zero delay, so the timed
   model compiles the sequencer with ``UNIT_DELAY`` empty and puts each
   stage's gate delay on the sequencer's output, once, as a parameter.

Supply current over its limit with the kit cells as drawn
   Once the sequencer's kit cells ran from their Magic extractions
   (junction areas and the cells' own wiring) and the sequencer's nets and
   the control nets outside the slice carried wire loads, ``function`` at
   tt_27C_1v80 gave 161.9 uA against the 150 uA limit, where the kit's
   plain netlists without wires gave 145.9 uA. A copy of the deck split by
   cycle gave 133.6 uA over write cycles (119.9 before), 192.4 uA over
   read cycles (173.2) and 23.8 uA awake with no access (17.5). ``read`` at
   ss_0C_1v62 went from 4.97 to 5.41 ns. The loads are the layout's, so
   the current had to come down in the circuits. Three cuts were kept, each
   measured with ``function`` at tt_27C_1v80:

   - The replica row fires in reads only. The sequencer's latched WE
     (REPLICA_OFF) deselects the replica's row-driver copy in writes,
     because RDONE times reads alone (about 3.8 uA).
   - The sense amplifier's input pair went to L 0.25, its tail to W 1 and
     its input restores to L 0.5, in schematic and layout (about 4.8 uA,
     95 against 122 fC a read in a split of the amplifier alone). Its
     offset sigma rose from 6.33 to 9.11 mV, inside the 12 mV row.
   - The replica detector's PMOS went to low threshold (pfet_01v8_lvt,
     W 3, L 0.35), so RDONE rises after a smaller drop of RBL and the word
     line closes sooner (1.3 uA, and 95 ps off ``t_access`` at ss).

   With all three and the loads, ``idd`` is 151.4 uA, still 1.4 uA over
   the limit, and stays listed in signoff/pending. The gating of the wake
   counter's clock (below) was left out. The next cut lies in the sense
   amplifier's layout, whose SAED wire carries 9.25 fF per slice (about
   5 uA), and in the split at SAE, still 0.57 to 1.04 V at 1.62 V because
   SAE follows RDONE through the sequencer.

The model bench timed en_q instead of CLK
   With the extracted kit cells, en_q settled about 2 ns after the last
   short wake edge of the model bench's control deck fell, after the read
   edge at ss_0C_1v62, and the control deck printed 0.75 ns from CLK to
   WLEN_N where the macro read gave 0.54 ns. Its deck also stopped before
   RDONE fell. The read edge now comes 6 ns after the last wake edge, and
   the deck runs 6 ns past the falling edge.

Gating the wake counter's clock cost hold slack
   The four flip-flops of the wake counter were clocked through
   CLK | READY, so that they stop switching once READY is set. ``function``
   at tt_27C_1v80 (slice extracted) went from 145.9 to 145.0 uA. The gated
   flip-flops sit one gate later on the clock tree and raise the mean clock
   arrival that the port budgets count from, so the flow bench's hold slack
   at the fast Liberty corner went from 0.029 to 0.000 ns, on WLEN_N. The
   counter stays on CLK.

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

Sense amplifier contacts and spacing
   In the drawn sense amplifier, two gate pads and the SAED pad sat
   0.215 um from p-diffusion (0.235 um needed), tap and li enclosures of
   the rail contacts were short, an mcon on every contact at 0.34 um pitch
   broke the mcon spacing, and latch gate end caps came 0.145 um from the
   pair's dummy. The pads were moved, the rail contacts pulled in, mcons
   put on every other contact and the tail device compacted.

CI over its CPU budget
   On the machine of this run the clean-clone ``.ci/run`` took 229.1
   core-minutes (commit c58d514) and then 246.4 (commit 1d9dd54), over the
   180 allowed. The design of commit 50abe01, which had run CI in 156.9
   core-minutes on an earlier machine, runs its ``function`` bench at
   tt_27C_1v80 in 843 s of CPU here, against 620 to 740 s there, and the
   extracted kit cells add about 14 % to a ``function`` run. Eight macro
   runs side by side slow each other: ``function`` at tt_27C_1v80 took
   962 s alone with three other runs and 1000 to 1166 s in CI. The read
   bench's released holds (67 against 98 s alone) and the grouped hold
   bench (3 against 7 s) were kept; holds gave no gain in ``function`` and
   ``sleep``, and grounding the kit cells' coupling capacitors made
   ``function`` no faster. With ``make signoff`` running four simulations
   at a time, the same design took 191.2 core-minutes and 3302 s (commit
   8ca6594), still over the 180 allowed.
