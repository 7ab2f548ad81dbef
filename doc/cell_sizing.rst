Bitcell sizing
==============

lubsr6_bitcell is a 6T cell with long-L pull-ups and pull-downs and a
minimum-length pass gate. Its sizes come from a sweep of Gamma, the product
of the pull-up ratio and the cell ratio, following "Static noise margin
trade-offs for 6T-SRAM cell sizing in 28 nm UTBB FD-SOI CMOS technology"
(Microelectronics Journal, 2018).

.. list-table:: Chosen sizes (W/L in um)
   :header-rows: 1

   * - Device
     - Model
     - W/L
     - Reason
   * - pull-up (MPU1, MPU2)
     - pfet_01v8
     - 0.42/0.35
     - long L for leakage, minimum W so that writes win
   * - pull-down (MPD1, MPD2)
     - nfet_01v8
     - 0.84/0.35
     - long L for leakage, twice the minimum area for mismatch
   * - pass gate (MPG1, MPG2)
     - nfet_01v8
     - 0.42/0.15
     - minimum L, so the underdriven word line still gives read current

With PR = (W/L)PU / (W/L)PG and CR = (W/L)PD / (W/L)PG, the chosen cell has
PR = 0.43, CR = 0.86 and Gamma = 0.37. Q is on the BL side and QB on the BLB
side, and both are ports so that the SNM benches can force them.

What changed from the reference sizing
--------------------------------------

The reference sizes its cell in a thin-body FD-SOI process and tunes it with
back-gate bias. Bulk SKY130 has no back gate, so every margin here comes from
geometry and from the word-line level alone. Section 2 of the reference
derives the write SNM of the cell in sub-threshold, where drain current is
exponential in gate voltage and DIBL and body bias enter as threshold shifts.
At 1.62 V the SKY130 devices of this cell run in strong inversion during a
read or a write, so those closed-form expressions do not carry over and the
margins are taken from simulated butterflies instead. DIBL also differs. The
0.35 um pull-up and pull-down of this cell show much less of it than the
short devices of the reference, which is a further reason to lengthen them
here, besides leakage.

The reference's later sections, "Γ-based sizing" and "Monte Carlo analysis",
are cited by title only. What carries over is the method: raise the pull-up
and pull-down lengths for leakage, sweep Gamma, and recover read margin by
lowering the word line during reads.

The Gamma sweep
---------------

You run the sweep with ``make gamma``, which runs ``python3 tools/gamma.py``
after the netlists are made. It simulates the schematic at tt, 1.62 V, 27 C
with the pass gate fixed at 0.42/0.15 and L = 0.35 on the pull-up and
pull-down. The pull-up width takes 0.42, 0.6, 0.84 and 1.2 um and the
pull-down width 0.42, 0.84, 1.26 and 1.68 um. The read SNM uses the word line
from lubsr6_wl_rail at the mid trim code, simulated in the same run
(1.334 V at tt, 1.62 V). The write SNM uses a full word line with BL at 0 V.
The table goes to ``doc/results/gamma_tt_1v62.csv`` and the plot to
``doc/plots/gamma.png``. The figures here are from ``make gamma`` run on
commit 4a44fe9.

.. figure:: plots/gamma.png

   Read and write SNM against Gamma (``make gamma``, schematic, tt, 1.62 V,
   27 C). The star marks the chosen cell.

Read SNM rises mainly with the cell ratio and write SNM falls with the
pull-up ratio. Over the whole sweep both stay far above their limits
(read SNM 343 to 471 mV, write SNM 576 to 630 mV), because at 1.62 V the
devices are in strong inversion and the underdriven word line weakens the
pass gate during reads. The choice is therefore set by leakage, area and
mismatch rather than by the nominal margins. The smallest pull-up keeps the
write margin highest and its leakage lowest. The pull-down at twice the
minimum width adds 58 mV of read SNM over the minimum width and halves its
threshold variance, while a wider one gains little more read margin.

Static noise margin definitions
-------------------------------

``tools/snm.py`` extracts the margins from the two transfer curves of the
cell. The plane is rotated by 45 degrees, so the largest square inside a lobe
has its diagonal vertical and its side is the largest gap between the rotated
curves divided by the square root of 2. The method is exact for decreasing
transfer curves.

- Hold and read SNM are the side of the square in the smaller lobe.
  A monostable cell gives a negative figure.
- Write SNM is taken in the lobe that the write must remove, which is the
  weaker lobe. Once the cell is written the curves meet only at the new
  state. From there the gap between them widens to the largest square of
  the lobe that is left, narrows where the removed lobe was, and widens
  again. The write SNM is the side of the smallest square that fits between
  the curves at that narrowest point, which often lies well off the
  diagonal (at sf_0C_1v62 near u = -0.3 V, 567 mV, where the gap on the
  diagonal holds 702 mV). Where the gap never narrows, the point where it
  widens least is taken. If the lobe survives, the figure is minus the
  side of the largest square still inside it.

Measured margins
----------------

Every bench forces Q, then QB, of one cell through a resistor switched
between 1 mohm and 1 Tohm and sweeps it in DC, so that both curves of a
mismatch sample come from the same draw. The read bench holds both
bitlines at VDD. The hold bench first finds the VDDA that the header clamp
sets for an array of 17 columns in its operating point, then sweeps the
cell under test on a source at that level, so that the current of the
forced node does not pull VDDA down. The array is four groups of 68
cells, each cell instance standing for 34 (m=34), which shares one
mismatch draw among 34 cells and so only widens the spread of VDDA.

The figures below come from the 30-sample mismatch runs (schematic,
1.62 V, fixed seeds) of the clean-clone ``.ci/run`` of commit 1d9dd54. VWL is the word line that ``lubsr6_wl_rail``
gives at the mid trim code, and VDDA is the retention level that the
header clamp sets. Both are the range over the 30 samples.

.. list-table:: SNM at each corner, schematic, 1.62 V, 30 samples (mV)
   :header-rows: 1

   * - Corner
     - rsnm mean
     - rsnm sigma
     - rsnm mean - 3 sigma
     - VWL (V)
     - wsnm mean - 3 sigma
     - hsnm mean - 3 sigma
     - VDDA (V)
   * - tt_27C_1v80
     - 378.0
     - 20.9
     - 315.4
     - 1.321 to 1.348
     - 566.4
     - 437.8
     - 1.179 to 1.185
   * - ss_0C_1v62
     - 436.5
     - 19.6
     - 377.7
     - 1.285 to 1.309
     - 563.5
     - 401.9
     - 1.085 to 1.091
   * - ff_70C_1v98
     - 303.9
     - 21.8
     - 238.4
     - 1.370 to 1.397
     - 563.5
     - 492.8
     - 1.289 to 1.302
   * - sf_0C_1v62
     - 294.6
     - 18.9
     - 237.9
     - 1.352 to 1.379
     - 537.9
     - 322.5
     - 1.053 to 1.058
   * - fs_70C_1v62
     - 450.9
     - 22.7
     - 382.9
     - 1.302 to 1.328
     - 545.8
     - 565.2
     - 1.330 to 1.337

The limits are 90 mV (read), 100 mV (write) and 120 mV (hold). All three
margins are least at sf_0C_1v62, which also has the lowest VDDA in sleep.
The read margin at ff_70C_1v98, where the read word line is highest, is
within 1 mV of it.
