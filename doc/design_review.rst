Design review
=============

Each finding below is a failing case worked through the plan before any
design work, with its severity, the fix taken into the design and the run
that covers it. The figures in the failing cases are estimates worked from
the plan, not simulation results. A finding whose covering run does not
exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The underdrive diode in the grounded substrate sees about 1 V of
       source-to-body bias at ss_0C_1v62, so its threshold rises to about
       0.8 V and VWL sits near 0.8 V instead of 1.22 to 1.47 V. The pass
       gate is left with too little overdrive and reads fail.
     - high
     - The diode legs of ``lubsr6_wl_rail`` are native devices
       (nfet_03v3_nvt). They sit in the substrate, so the body effect is
       still there, but the threshold with the source at VWL stays near
       0.25 V. An nfet_01v8_lvt with its body on VWL (isolated p-well) has
       no body effect, but in a simulation of the rail (schematic) it dropped
       about 0.5 V at the bleed current, which is outside the 0.15 to
       0.40 V window.
     - ``make wl_rail_sweep`` (four trim codes at tt, recorded in
       ``doc/results/wl_rail_trim_tt.csv``); ``rsnm`` prints ``vwl_v`` at
       every corner.
   * - R2
     - The DIN latch reopened at CLK falling while the write word line and
       drivers were still on, so the driver swapped bitlines under a full
       word line and the cell flipped back.
     - high
     - DLE and the address latches reopen only after the word line and WDEN
       have closed and precharge has returned, by construction in the
       sequencer.
     - ``function``: the first pass moves DIN at the falling edge of every
       write, the third pass just after the rising edge.
   * - R3
     - A non-inverting detector gave an RDONE that is already high while RBL
       is precharged, so the word line ended at once and SAE fired with no
       split.
     - high
     - ``lubsr6_detector`` has an odd number of stages; RDONE is active high
       and rises when RBL falls.
     - ``read`` prints ``dv_sae_mv``.
   * - R4
     - The replica column fell 5 to 8 times faster than a data bitline
       (pull-down bypassed, light RWL, RBL without the periphery loads), so
       a weak cell gave under 6 sigma of sense-amp offset at SAE.
     - medium
     - Replica cells keep QB at VDDA so the long-L pull-down stays in the
       path; RWL is driven by a row-driver copy with a dummy gate load equal
       to a data row; RBL carries a precharge, an idle write driver and a
       sense-amp input and the same wire load as a data bitline.
     - ``read`` prints ``dv_sae_mv`` at every corner; the mismatch rows of
       ``read``.
   * - R5
     - A 1 us sleep entered from the awake state never reaches the retention
       level at cold and typical corners, so wake time and data retention
       would be judged from full supply.
     - medium
     - The ``sleep`` bench starts in the sleep state: operating point
       with RESET_N low and SLEEP high, cell and DOUT-latch states preset,
       and VDDA preset to 1.0 V, below the clamp level at every corner. The
       clamp raises VDDA only slowly near its level, so the bench judges
       retention from a lower VDDA than the settled one, and the retention
       current is an upper bound that is printed only while VDDA rises.
     - ``sleep`` (``t_wake``, ``sleep_errors``, ``i_retention``).
   * - R6
     - The CI budget came to 390 to 460 core-minutes on a recount of the
       transistors.
     - medium
     - Read mismatch at three corners only, a short read bench, retention
       folded into the sleep bench.
     - The run time of CI, recorded in the README.
   * - R7
     - CLK to WLEN_N through a kit flip-flop took about 1.3 ns at the slow
       corner and pushed the read total to about 7.2 ns.
     - medium
     - Address and control are held in latches open while CLK is low; CLK
       gated by the latched EN starts the word line.
     - ``t_access`` at every corner.
   * - R8
     - With the wake request just after a rising edge, a two-flip-flop
       synchroniser gave 183 ns to the first data.
     - medium
     - READY rises on the fourth rising edge after SLEEP falls, the
       synchroniser included; the bench places the request just after a
       rising edge.
     - ``sleep`` (``t_wake``).
   * - R9
     - A decoder slip that leaves ADDR[3:1] without effect maps every even
       address to row 0 and every odd one to row 1. A checkerboard writes
       the same word to all even addresses, so all of its reads pass, and
       the macro holds 2 words instead of 16.
     - high
     - The ``sleep`` bench presets a different word in every physical row
       (nibbles A, ~A, A, ~A with A the row number) and reads all 16
       addresses against it.
     - ``sleep`` (``sleep_errors``).

Review of the first landing
---------------------------

The netlists, benches and waveforms of the first landing were read, and
the mends below were made before the column slice was drawn. Figures are
from the schematic unless they name the extracted slice, and each names
the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At ss_0C_1v62 SAE fired with 0.86 V of bitline split (756 to
       1331 mV over the corners), and the 5/1 um input pair kicked both
       bitlines down by about 0.65 V while the word line was still high.
       The columns drew 81 uA over a read cycle at tt, 1.8 V.
     - medium
     - The input offset was measured on the sense amplifier alone
       (``sa_offset``, 30 samples at tt, schematic): 11.3 mV sigma for the
       old pair.
       PMOS isolation switches (0.42/0.15) now cut the bitlines from the
       pair as SAE rises, the pair fires from a delayed SAE, and the pair
       is 3/0.5 um, drawn common-centroid. A restore
       PMOS, driven after the set and reset inverters, pulls the high
       input back to VDD once the latch has decided, so that the switches
       do not drag the bitline down when they close again. The replica
       has 16 active cells and the detector is one stage. In the
       clean-clone ``.ci/run`` of commit 7e584d2 (schematic column) the
       offset sigma was 6.97 mV, the split at SAE 464 to 811 mV over the
       corners and the kick 49 to 62 mV. The split is well under the old figure but
       not near the plan's 0.2 V, because the delay from RDONE through
       the sequencer's gates to SAE, times a bitline slew of 1.5 to
       2.5 V/ns, sets its floor. The word line closes 0.21 to 0.37 ns
       after SAE rises, while the switches already hold the bitlines off
       the pair. With the slice extracted and the current cuts of R19, the
       clean-clone ``.ci/run`` of commit 71f17d8 gave 6.33 mV of offset
       sigma, 434 to 915 mV of split at SAE over the corners (at least
       171 mV in every mismatch sample) and 30 to 45 mV of kick.
     - ``sa_offset_sigma`` (at most 12 mV), ``sae_split`` and
       ``sae_split_mismatch`` (at least 72 mV, six times that sigma) and
       ``bitline_kick`` (at most 100 mV) in ``signoff/lubsr6.toml``.
   * - R10a
     - With the extracted slice, the replica word line, driven by one
       inverter from WLEN_N, ran ahead of the data word line, whose
       extracted wire is 22.4 fF against the 10 fF estimate. At
       ss_0C_1v62 SAE fired with 3 to 4 mV of split and reads failed.
     - high
     - The replica word line is driven by a row-driver copy and loaded
       with the extracted word-line wire (16 times the 1.4 fF on each word
       line of the extracted slice), and RBL and RBLB with the extracted
       bitline wire (15.3 and 15.2 fF). In the extracted run of commit
       91ab308 the split at SAE was 435 mV at ss_0C_1v62 and at least
       125 mV in every mismatch sample.
     - ``sae_split``, ``sae_split_mismatch`` and ``read_errors_mismatch``
       with the slice extracted, in the clean-clone ``.ci/run`` of commit
       71f17d8.
   * - R11
     - ``sleep`` started VDDA at 1.0 V, so most of the 159.5 nA at
       ff_70C_1v98 was charge into VDDA. The word-line rail drew 58.8 nA.
     - medium
     - ``sleep`` holds only each cell's low node with ``.ic`` and lets the
       operating point set VDDA, prints ``vdda_drift_mv`` and prints
       ``i_retention_na`` only while the drift is under 1 mV. The rail's
       58.8 nA came from the two off pull-ups of the read-switch NAND
       against its low output, not from the row drivers, as a copy of
       the ``sleep`` deck with the supply split by block showed at
       ff_70C_1v98 (schematic). BLEED_EN now opens both VRAIL switches in
       sleep and VRAIL floats, and in the same split run the rail draws
       0.06 nA. The retention current by block is in the README.
     - ``sleep`` at every corner (``i_retention``, ``t_wake``,
       ``sleep_errors``).
   * - R12
     - No bench entered sleep with words in the array.
     - medium
     - ``function`` sleeps for 250 ns after its first write pass (CLK
       stopped for 212 ns), wakes and reads that pass back.
     - ``function`` at every corner.
   * - R13
     - ``function`` printed a false access time of about 52 ns from reads
       whose DOUT did not change.
     - low
     - ``function`` times only the DOUT bits that toggle.
     - ``function`` log.
   * - R14
     - CI was near its memory and, on a 2-core machine, its time limit.
     - medium
     - With the extracted slice in every macro bench, the clean-clone
       ``.ci/run`` of commit 91ab308 took 198.7 core-minutes, over the 180
       allowed. ``read`` now starts awake and reads two preset rows (47 s
       of CPU at ss_0C_1v62 against 79 s), ``hsnm`` sampled its transient
       ramps every 1 ns (it now sweeps in DC), and ``sa_offset`` steps at 50 ps. The
       clean-clone ``.ci/run`` of commit 71f17d8, with the model, logic,
       flow and fault benches added, took 1530 s and 174.4 core-minutes
       (README). A macro run with the extracted slice holds 2.7 GB, so
       eight side by side hold about 21.5 GB.
     - ``.ci/run`` on a clean clone.
   * - R14a
     - With the extracted slice put back, ``idd`` rose from 122.9 uA to
       163.3 uA at tt_27C_1v80 (limit 150).
     - high
     - The extraction adds about 45 fF of switched wire capacitance to
       each column, about half of it inside the sense amplifier. The
       current was cut as R19 describes.
     - ``idd`` in the clean-clone ``.ci/run`` of commit 71f17d8.
   * - R15
     - A plain StrongARM cannot have both a small kick and a small offset.
     - medium
     - Isolation switches between the bitlines and the pair, as in R10.
     - As R10.
   * - R16
     - Starting ``sleep`` a little below the settled VDDA gives the same
       drift, because the clamp recovers logarithmically.
     - medium
     - Only the low nodes are held, as in R11. In ``sleep`` runs at the
       five corners (schematic) the drift was under 0.001 mV.
     - ``sleep`` prints ``vdda_drift_mv``.
   * - R17
     - A bench could not tell a sleep that never happened, or rails not
       restored.
     - medium
     - ``function`` and ``sleep`` count an error unless READY is low, HDR_N
       high and both VRAIL switch gates high during sleep, and unless VRAIL
       and VWL are within 20 mV of their awake levels at the first word
       line after wake. A ``sleep`` run at tt with the first landing's rail
       (schematic) counted one error (read switch gate low in sleep).
     - ``function`` and ``sleep`` at every corner.
   * - R18
     - Pulling VRAIL to VSS in sleep would move the leak into the VRAIL
       switches.
     - low
     - VRAIL floats. It drifts to within a millivolt of VDD, so the open
       switches see almost no drain voltage and keep W 8, L 0.15.
     - Retention by block at ff_70C_1v98 in the README.

Review of the slice put back and the closing blocks
---------------------------------------------------

The changes that brought the extracted slice back into every macro run,
and the timed model, the logic bench and the flow, were worked through in
the same way. Figures name the run that made them. "CI of 71f17d8" is the
clean-clone ``.ci/run`` of that commit, in which every macro bench ran
with the 16 columns as the extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - With the extracted slice put back, ``idd`` was 163.3 uA at
       tt_27C_1v80 (limit 150), and the sense amplifiers alone drew 7 uA
       each over a read cycle.
     - high
     - Smaller bleed at the mid code, smaller sequencer drivers, precharge,
       write-driver pull-downs and row-driver WLEN_N device, and no inner
       resets in the sense amplifier (``doc/failures.rst``).
     - ``idd`` in CI of 71f17d8.
   * - R20
     - Without the PMOS resets of X_L and X_R, the X nodes start each read
       a threshold below VDD, set through the latch NMOS, which could leave
       a memory of the last decision and raise the offset.
     - medium
     - Both X nodes reset through the same path from outputs that are both
       reset to VDD, so they start equal. ``sa_offset`` (30 samples at tt,
       schematic) gave 6.36 mV sigma against 6.97 mV with the resets.
     - ``sa_offset_sigma``; ``read_errors_mismatch`` and
       ``sae_split_mismatch`` with the slice extracted.
   * - R21
     - With the precharge devices halved, the replica bitline, left
       floating in sleep, settled at 0.40 V at ff_70C_1v98 and half opened
       the detector's NMOS: 21.7 nA of retention current instead of 9.5 nA
       (``sleep``, extracted, outside CI).
     - medium
     - The detector's NMOS has a footer gated by BLEED_EN, off in sleep.
       ``sleep`` at ff_70C_1v98 then gave 9.56 nA.
     - ``i_retention`` in CI of 71f17d8.
   * - R22
     - The sequencer's drivers went from buf_8 to buf_4 on WLEN_N, PRE_N
       and SAE. At the flow's slow Liberty corner RDONE to SAE is then
       0.86 ns, over the plan's 0.6 ns.
     - low
     - The extra delay adds to the split at SAE and to the access time,
       both measured on transistors. The flow's SDC bounds RDONE to SAE
       and WLEN_N at 1.0 ns.
     - ``t_access``, ``sae_split`` and the flow rows.
   * - R23
     - With less bleed at the mid code, VWL takes longer to come down from
       VDD after a wake. At 9.2 uA (tt, 1.8 V) ``sleep`` at fs_70C_1v62
       found VWL 28.8 mV above its awake level at the first word line
       after the wake, and counted two errors.
     - medium
     - The bleed at the mid code is 11.3 uA at tt, 1.8 V (extra leg at
       L 10), and the same run then gave 13.4 mV against the 20 mV that
       ``function`` and ``sleep`` allow.
     - ``function``, ``sleep`` and ``rail_drop_mid`` at every corner.
   * - R24
     - A reset during a write clears the address latches to word 0 at the
       same moment as it turns WLEN_N and WDEN off, so word line 0 could
       pulse while the write drivers are still on and disturb word 0.
       Found by reading the sequencer; not simulated on transistors.
     - medium
     - None yet. The datasheet asks for RESET_N to be asserted only
       between accesses or in sleep, and states that a reset during an
       access may corrupt the word being accessed and word 0.
     - Open; the logic bench models a reset during an access only as the
       loss of the word being written.
   * - R25
     - OpenSTA breaks the latch-enable loop of the address latches from
       the netlist and also disables two arcs of the gate that drives
       PRE_N, so the flow does not time the paths into PRE_N from the
       latched enable and from the end-of-write chain.
     - low
     - The order at the end of a write is kept by kit delay cells and is
       shown on transistors, not by the flow. Removing the loop in the
       RTL was not tried.
     - ``function`` at every corner.
   * - R26
     - The model bench compares the model with its own short read of row
       15, while ``read`` takes the worst of a read of row 15 and one of
       row 0, which is about 0.2 ns slower at ss_0C_1v62.
     - low
     - The datasheet gives both figures and says which is which.
     - ``model_agreement`` and ``t_access``.
   * - R27
     - The datasheet let DIN change 1 ns after a write's edge (wrong words
       at ss_0C_1v62) and gave t_wake without its clock.
     - medium
     - DIN held until CLK falls; t_wake at 40 MHz, 25.7 MHz at slowest.
     - Documents only.
   * - R28
     - SNM overstated: write mode read the gap on the diagonal, ``rsnm``
       let the bitlines droop, ``hsnm`` took unsettled transient curves.
     - medium
     - Narrowest gap; bitlines at VDD; DC sweeps at clamped VDDA.
     - ``rsnm``, ``wsnm``, ``hsnm``; SNM tests.
   * - R29
     - Kit cells without their drawn parasitics and unloaded control nets
       hid 16 uA of supply current (161.9 uA).
     - high
     - Extracted kit cells, wire loads; replica in reads, smaller sense
       amplifier, low-Vt detector: 151.4 uA, still over.
     - ``function`` (``idd``, pending).
