# lubsr6

lubsr6 is a 16-word by 16-bit single-port SRAM macro on SKY130 (sky130A) for
the always-on store of an ultra-low-power SoC. The array is a 6T cell with
long-L pull-ups and pull-downs, sized by Gamma. Reads run on a word line
underdriven from VWL, a rail a few hundred millivolts below VDD, and a replica
bitline ends each read word line. In sleep a PMOS header opens and a diode
clamp holds the array supply VDDA at its retention level. One data column
is drawn in Magic and runs extracted in every macro simulation, the
sequencer is synthesised to sky130_fd_sc_hd and routed by the stock
OpenROAD flow, its kit cells simulated as Magic extracts them from the
kit's layouts, and a timed SystemVerilog model of the whole macro
(`rtl/lubsr6_model.sv`) takes its delays from block simulations at each
corner. `doc/datasheet.rst` is the datasheet.

```
  CLK RESET_N SLEEP EN WE ADDR[3:0]                      TRIM[1:0]
    |    |      |    |  |     |                              |
 +--v----v------v----v--v-----v--+  BLEED_EN, WMODE  +-------v---------+
 | sequencer, sky130_fd_sc_hd    |------------------>| wl_rail: native |
 | latches, read pulse, sleep    |                   | diodes, bleed,  |
 +--+------+-----+-----+-----+---+                   | decap, switches |
    |A     |WLEN_N     |SAE  |HDR_N    ^ RDONE       +-------+---------+
    |      |   DLE WDEN PRE_N|         |                     | VRAIL
 +--v------v--+  |    |  |   |   +-----+-----------+         |
 | predecoder |<-(----(--(---(---|  replica column |<--------+
 | 16 row     |  |    |  |   |   | 16 active cells,|         |
 | drivers    |<-(----(--(---(---|  detector       |<--------+
 +-----+------+  |    |  |   |   +-----------------+  VRAIL to row drivers
       | WL[15:0]|    |  |   |
 +-----v---------v----v--v---(------------------------------------+
 | 16 columns: 16 cells, precharge, write driver with DIN latch,  |
 | sense amplifier with DOUT latch                                |
 +-----------------------------^-------------------+--------------+
                               | VDDA              | DIN[15:0] DOUT[15:0]
                        +------+-------+
                        | header: PMOS |<-- VDD
                        | and clamp    |
                        +--------------+
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 1d9dd54,
which ended SIGNOFF OPEN for lubsr6, with `idd` the only failing row and
listed in `signoff/pending`, and SIGNOFF PASS for the slice. In every
macro bench (`function`, `read`, `sleep` and the reference read of `model`)
the 16 data columns are the drawn slice as Magic extracted it, with its
wire capacitance, the sequencer's kit cells are Magic's extractions of the
kit's layouts with the wire loads of the routed block, and the decoder,
replica column, word-line rail and header are schematics, with every net
between blocks loaded by its estimated wire: that is "extracted" below.
signoff's own table prints these rows as "on the schematic", because most
blocks of the deck are schematics. The cell, rail and sense-amplifier
benches simulate one block from its schematic. Each figure is the worst
over the corners and mismatch samples of its row, and the limits are the
specification's.

| Row | Limit | Figure | Worst at | From | Status |
|---|---|---|---|---|---|
| function_typical | 0 wrong bits | 0 | tt_27C_1v80 | extracted | met |
| function | 0 wrong bits | 0 at all five corners | | extracted | met |
| t_access | 8 ns at 1.62 V | 5.28 ns | ss_0C_1v62 | extracted | met |
| t_access_mismatch | 8 ns, 10 samples | 5.57 ns | ss_0C_1v62 | extracted | met |
| read_errors_mismatch | 0, 10 samples | 0 in 30 runs | | extracted | met |
| t_access_stretch | 5 ns | 5.28 ns at nominal devices, 5.57 ns in the mismatch samples | ss_0C_1v62 | extracted | stretch, missed |
| rsnm | 90 mV, mean - 3 sigma | 237.9 mV | sf_0C_1v62 | schematic | met |
| wsnm | 100 mV, mean - 3 sigma | 537.9 mV | sf_0C_1v62 | schematic | met |
| hsnm | 120 mV, mean - 3 sigma | 322.5 mV | sf_0C_1v62 | schematic | met |
| i_retention | 400 nA | 9.37 nA, settled | ff_70C_1v98 | extracted | met |
| i_retention_stretch | 150 nA | 9.37 nA | ff_70C_1v98 | extracted | stretch, met |
| t_wake | 200 ns | 129.4 ns at 40 MHz (within 200 ns down to 25.7 MHz) | ss_0C_1v62 | extracted | met |
| sleep_errors | 0 wrong bits | 0 | | extracted | met |
| idd | 150 uA at tt, 1.8 V | 151.4 uA | tt_27C_1v80 | extracted | missed, pending |
| model_agreement | 15 % | 0.52 % | fs_70C_1v62 | model against extracted | met |
| logic_bench | 0 failed checks | 0 on the RTL and the gates | | Icarus, model | met |
| logic_reset | 0 unknown outputs | 0 on the RTL and the gates | | Icarus | met |
| flow_drc | 0 violations | 0 | | OpenROAD | met |
| flow_setup_slow, flow_hold_slow | no negative slack | 0.142, 0.136 ns | ss_n40C_1v60 Liberty | OpenROAD | met |
| flow_setup_fast, flow_hold_fast | no negative slack | 0.721, 0.030 ns | ff_n40C_1v95 Liberty | OpenROAD | met |
| model_access | 8 ns at 1.62 V | 5.11 ns | ss_0C_1v62 | model | met |
| sa_offset_sigma | 12 mV sigma, 30 samples | 9.11 mV | tt_27C_1v80 | schematic | met |
| sae_split | 72 mV at 1.62 V | 573.5 mV | fs_70C_1v62 | extracted | met |
| sae_split_mismatch | 72 mV, 10 samples | 157.9 mV | ss_0C_1v62 | extracted | met |
| bitline_kick | 100 mV at 1.62 V | 47.1 mV | fs_70C_1v62 | extracted | met |
| rail_drop_mid | 150 to 400 mV | 255.2 to 324.6 mV | sf_0C_1v62, ss_0C_1v62 | schematic | met |
| rail_trim_order | 0 steps out of order | 0 | | schematic | met |
| column_read_time (slice) | 3.5 ns | 2.90 ns | ss_0C_1v62 | extracted slice alone | met |

`idd` misses its limit by 1.4 uA. The sequencer's kit cells, simulated as
drawn, and the wire loads of the nets outside the slice added 16 uA, and
three cuts in the read path took back 10.5 uA (see `doc/failures.rst`).

The rows from `model_access` down are the project's own. They hold the
model's access time, the sense amplifier's offset against the bitline split
at SAE, the kick of the sense amplifier on the bitlines, and the underdrive
rail's level and trim order. `model_agreement` compares the model with the
bench's own short read of row 15 (5.09 ns of transistor access at
ss_0C_1v62), while `t_access` takes the worst of a read of row 15 and one
of row 0 (5.28 ns). `doc/datasheet.rst` gives the figures at every corner.

The four planted faults are caught in the same run:

| Fault | Patch on | Caught by |
|---|---|---|
| wl_rail_trim_swapped | `xschem/lubsr6_wl_rail.sch`, trim bits exchanged | `rail_trim_order`: 1 step out of order at every corner |
| replica_word_line_overloaded | `spice/lubsr6_replica.spice`, replica word line loaded with 140 fF | `model_access`: 10.31 ns at ss_0C_1v62 |
| sequencer_sae_without_rdone | `rtl/lubsr6_sequencer.sv`, SAE without RDONE | `logic_bench`: 5783 failed checks |
| column_blb_via_missing | `layout/lubsr6_write_driver.tcl`, BLB pull-down contact and via left out | LVS of `lubsr6_column` |

### Supply current by block on an earlier design

The supply current of the present design was not split by block or by
cycle; `idd` above is its mean over the alternating pass.

The split by block below was measured once, outside CI, on commit 4e47122,
before the sequencer's kit cells carried their drawn parasitics, before
the wire loads outside the slice and before the cuts in the read path. It
was not run again, so it shows where the current went then, not the
present figures. Copies of the `read` and `sleep` decks gave each block its
own 0 V source in the supply (slice extracted). The supply current is
averaged over one write cycle and one read cycle at tt_27C_1v80, 1.8 V,
40 MHz, and the retention current over the settled sleep window at
ff_70C_1v98.

| Block | Write cycle | Read cycle | Sleep, ff_70C_1v98 |
|---|---|---|---|
| sequencer and its drivers | 39.1 uA | 27.7 uA | 2.63 nA |
| wl_rail (bleed, switches, word-line charge) | 19.9 uA | 15.4 uA | 0.06 nA |
| 16 columns (precharge, write driver, sense amplifier, bitlines) | 50.4 uA | 115.0 uA | 3.29 nA |
| decoder | 7.2 uA | 4.1 uA | 0.89 nA |
| replica column | 4.0 uA | 3.7 uA | 0.42 nA |
| header, array cells (VDDA) | 3.3 uA | 0.0 uA | 2.29 nA |
| total | 123.9 uA | 165.9 uA | 9.58 nA |

In sleep both VRAIL switches are open and VRAIL floats, so the word-line
rail no longer feeds the row drivers.

### Column slice

The slice is drawn by `layout/lubsr6_column.tcl` (`make layout`): 16
bitcells mirrored in pairs, precharge, write driver and sense amplifier at a
5.0 um pitch, with the sense amplifier's input pair in common-centroid
fingers with dummies. It is 5.0 um wide and 113.6 um tall, 568.12 um2 as
`signoff run signoff/lubsr6_column.toml` reports it, which passes DRC,
LVS, extraction, its row and its layout fault. The extracted slice carries
15.32 fF of wire on BL, 15.19 fF on BLB, 1.4 fF on each word line and
2.7 fF on SAE. The replica column's bitlines are loaded with the same
15.3 and 15.2 fF, and its word line with 22.4 fF, sixteen times the word
line of one slice, all summed from the capacitors of the extracted netlist
(`signoff extract signoff/lubsr6_column.toml lubsr6_column`, rerun on
commit b6a1f03 with the resized sense amplifier, which gave the same sums).

![column slice](doc/plots/lubsr6_column.png)

### Corner crossings

`make crossings` runs `rail`, `rsnm`, `wsnm`, `hsnm`, `read` and `sleep` once,
with nominal devices, at ss_0C_1v62, ss_70C_1v62, ff_70C_1v62 and
ff_0C_1v98, at ff_70C_1v98 with the passives high and at ss_0C_1v62 with
them low, and `read` once more at 1.98 V at the two high-supply crossings.
The macro benches ran with the slice extracted. `doc/results/crossings.md`
keeps signoff's own tables and lines from that run, made on commit 4e1135d,
whose design files are those of 71f17d8 (its uncommitted changes were the
datasheet scripts). Every block worked and every row that the runs judge
held. The worst figures were a rail drop of 236.6 to 355.7 mV (ff_70C_1v62
and ff_0C_1v98), a nominal read SNM of 358.6 mV (ff_70C_1v62), a read
access of 4.97 ns (ss_0C_1v62), a kick of 67.9 mV at 1.98 V (ff_70C_1v98
with the passives high) and a retention current of 9.57 nA (the same
corner). The passive corners moved nothing, because the macro has no kit
resistor or capacitor. These crossings predate the corrected SNM benches,
the extracted kit cells of the sequencer and the cuts in supply current,
and were not run again.

## Set-up

You need the machine's EDA tools (ngspice, xschem, Yosys, Icarus Verilog,
Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`)
with the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
that this project needs. Two commands do the rest:

```
make run      # builds everything, then runs the whole macro at typical
.ci/run       # installs what the tests use, then runs make test
```

`make run` writes and reads a checkerboard and its inverse at 40 MHz at
tt_27C_1v80 and prints the bench's figures (`signoff sim`). `make test` runs
the sequencer's logic tests, pytest and `signoff run` on each configuration
in `signoff/`, then prints `signoff/pending`. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, which CI prints.

On a clean clone with an empty HOME, `.ci/run` of commit 8ca6594 took
3302 s (55 minutes) on this machine's 8 cores on 2026-12-26, and
191.2 core-minutes (user 11202 s plus sys 268 s). That is over
the 180 core-minutes that CI allows for; on a 2-core machine it would
take about 96 minutes of the 120 that CI allows. `make signoff` runs
four simulations at a time (`SIGNOFF_JOBS`), because eight side by side
slowed each other: the same design (commit 1d9dd54) took 2243 s and
246.4 core-minutes with eight, and commit c58d514, before the read and
hold benches were made cheaper, 2043 s and 229.1. On this machine the
design of commit 50abe01, whose CI took 156.9 core-minutes on an earlier
machine, runs its `function` bench in 843 s of CPU against 620 to 740 s
there. Of the simulations, `function` (five runs, 15 to 17 minutes each)
takes more than a third, `read` (35 runs with the mismatch samples, about
1.5 minutes each) a fifth, and `sleep`, the SNM benches and `model` most
of the rest. A macro run holds about 2.7 GB with the extracted slice, and
nothing else may simulate while CI runs.

| Target | What it does |
|---|---|
| `make` | netlists of the leaf schematics, the sequencer synthesised to kit cells and its SPICE netlist, the generated column, decoder and benches, the column slice's GDS |
| `make run` | the function bench at tt_27C_1v80 |
| `make test` | logic tests, pytest, `signoff run`, pending list |
| `make logic` | the sequencer's own bench, the reset test and the bench around the timed model, on the RTL and the gates |
| `make layout` | the column slice's GDS (`build/gds/`) and its picture (`doc/plots/lubsr6_column.png`) |
| `make crossings` | each block's shortest bench at the corner crossings (`doc/results/crossings.md`) |
| `make datasheet-runs` | the sweeps behind the datasheet's curves, about 40 core-minutes (`doc/results/`) |
| `make datasheet-plots` | the datasheet's curves from the recorded sweeps (`doc/plots/`) |
| `make flow-wires` | the sequencer's wire table (`flow/lubsr6_sequencer_wires.txt`) from the routed flow |
| `make gamma` | the cell's Gamma sweep at tt, 1.62 V (`doc/results/gamma_tt_1v62.csv`, `doc/plots/gamma.png`) |
| `make wl_rail_sweep` | DC sweep of the four trim codes at tt (`doc/results/wl_rail_trim_tt.csv`) |

## Pins

The pins, their timing and every figure by corner are in
`doc/datasheet.rst`.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | column, decoder, replica column and top; `gen_levels.py` writes the column and decoder |
| `layout/` | Magic Tcl scripts of the column slice and its leaf cells |
| `rtl/` | the sequencer, and the timed model of the macro around it |
| `synth/`, `flow/` | the sequencer's Yosys script, and its OpenROAD flow configuration, SDC and the `flow` bench |
| `tb/` | Icarus benches: the sequencer alone, the reset test, the bench around the timed model |
| `benches/` | sign-off benches; `tools/gen_benches.py` writes function, read and sleep |
| `benches/unit/` | one bench for each leaf cell from the first cut; neither `make test` nor CI runs them |
| `tools/` | SNM extraction, the `model` bench, Gamma and trim sweeps, crossings and datasheet sweeps, netlist conversion of the sequencer |
| `signoff/` | sign-off configurations of the macro and of the drawn slice, the copy of the locked limits, the pending list; `signoff/crossings/` holds the corner crossings, which CI does not run |
| `tests/cases/`, `tests/faults/` | test inputs of the SNM tool's tests, and the planted faults, each a patch applied to a copy |
| `doc/` | datasheet, cell sizing, design review, design failures, recorded results and plots |
