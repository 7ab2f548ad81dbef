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
