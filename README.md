# lubsr6

lubsr6 is a 16-word by 16-bit single-port SRAM macro on SKY130 (sky130A) for
the always-on store of an ultra-low-power SoC. The array is a 6T cell with
long-L pull-ups and pull-downs, sized by Gamma. Reads run on a word line
underdriven from VWL, a rail a few hundred millivolts below VDD, and a replica
bitline ends each read word line. In sleep a PMOS header opens and a diode
clamp holds the array supply VDDA at its retention level.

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

The sign-off runs judge the macro with its 16 columns as schematics with
estimated wire loads, and the drawn column slice on its own. The column
"schematic" below comes from `.ci/run` on a clean clone of commit 7e584d2
(SIGNOFF OPEN, every open item in `signoff/pending`). The column "extracted
slice" comes from `.ci/run` on a clean clone of commit 91ab308, in which all 16 columns of
every macro bench were the extracted slice. That run ended SIGNOFF FAIL on
`idd`, so the macro runs went back to the schematic column, and putting the
slice back stays open. Each figure is the worst over the corners and
mismatch samples of its row, and the limits are the specification's.

| Row | Limit | Schematic | Extracted slice | Worst at | Status |
|---|---|---|---|---|---|
| function_typical | 0 wrong bits | 0 | 0 | tt_27C_1v80 | met |
| function | 0 wrong bits | 0 at all five corners | 0 at all five corners | | met |
| t_access | 8 ns at 1.62 V | 3.71 ns | 5.01 ns | ss_0C_1v62 | met on the schematic; the put-back is open |
| t_access_mismatch | 8 ns, 10 samples | 3.92 ns | 5.26 ns | ss_0C_1v62 | met on the schematic; the put-back is open |
| read_errors_mismatch | 0, 10 samples | 0 in 30 runs | 0 in 30 runs | | met on the schematic; the put-back is open |
| t_access_stretch | 5 ns | 3.71 ns | 5.01 ns | ss_0C_1v62 | stretch, met on the schematic, missed extracted |
| rsnm | 90 mV, mean - 3 sigma | 265.7 mV | | ff_70C_1v98 | met |
| wsnm | 100 mV, mean - 3 sigma | 569.4 mV | | fs_70C_1v62 | met |
| hsnm | 120 mV, mean - 3 sigma | 382.0 mV | | ss_0C_1v62 | met |
| i_retention | 400 nA | 9.48 nA, settled | 9.49 nA, settled | ff_70C_1v98 | met |
| i_retention_stretch | 150 nA | 9.48 nA | 9.49 nA | ff_70C_1v98 | stretch, met |
| t_wake | 200 ns | 127.6 ns | 129.0 ns | ss_0C_1v62 | met |
| sleep_errors | 0 wrong bits | 0 | 0 | | met |
| idd | 150 uA at tt, 1.8 V | 122.9 uA | 163.3 uA | tt_27C_1v80 | met on the schematic, missed extracted |
| logic_reset | 0 unknown outputs | 0 on the RTL and the gates | | Icarus | met |
| logic_bench | 0 failed checks | no bench around the model yet | | | pending |
| model_agreement | 15 % | no model yet | | | pending |
| flow_drc, flow_setup/hold_slow/fast | 0 violations, no negative slack | no flow script yet | | | pending |
| sa_offset_sigma | 12 mV sigma, 30 samples | 6.97 mV | | tt_27C_1v80 | met |
| sae_split | 72 mV at 1.62 V | 463.7 mV | 435.2 mV | fs_70C_1v62, extracted ss_0C_1v62 | met |
| sae_split_mismatch | 72 mV, 10 samples | 84.7 mV | 125.0 mV | ss_0C_1v62 | met |
| bitline_kick | 100 mV at 1.62 V | 61.5 mV | 54.1 mV | fs_70C_1v62, extracted ff_70C_1v98 | met |
| rail_drop_mid | 150 to 400 mV | 259.0 to 341.1 mV | | sf_0C_1v62 and tt_27C_1v80 | met |
| rail_trim_order | 0 steps out of order | 0 | | | met |
| column_read_time (slice) | 3.5 ns | | 3.00 ns | ss_0C_1v62 | met |

The rows from `sa_offset_sigma` down are the project's own. They hold the sense
amplifier's offset against the bitline split at SAE, the kick of the
sense amplifier on the bitlines, and the underdrive rail's level and trim
order. `rsnm`, `wsnm`, `hsnm`, `rail` and `sa_offset` do not simulate the
column, so they have one figure. The locked wording of the access rows
names the extracted slice, and their schematic figures are not that.

With the extracted slice the supply current rose by about 40 uA. A `read`
run at tt, 1.8 V, with the supply averaged over one write and one read
cycle gave 97 and 141 uA with the schematic column stripped of its wire
loads, and 139 and 193 uA with the extracted slice. The extraction adds
about 45 fF of switched wire capacitance to each column, about half of it
inside the sense amplifier (SAED 9.4 fF, the isolated inputs 5 fF each, the
set and reset drivers 4 fF each), which the schematic's estimates left out.

### Retention current by block

Measured once, outside CI, with a copy of the `sleep` deck that gives each
block its own 0 V source in the supply, at ff_70C_1v98 (schematic column,
settled state, VDDA drift under 1 mV). The bench's own figure in the CI run
of commit 7e584d2 is 9.48 nA.

| Block | Current |
|---|---|
| sequencer | 3.07 nA |
| header, array and replica cells (VDDA) | 2.31 nA |
| columns, VDD side | 2.67 nA |
| decoder | 0.88 nA |
| replica, VDD side | 0.39 nA |
| wl_rail | 0.06 nA |
| total | 9.38 nA |

In sleep both VRAIL switches are open and VRAIL floats, so the word-line
rail no longer feeds the row drivers.

### Column slice

The slice is drawn by `layout/lubsr6_column.tcl` (`make layout`): 16
bitcells mirrored in pairs, precharge, write driver and sense amplifier at a
5.0 um pitch, with the sense amplifier's input pair in common-centroid
fingers with dummies. It is 5.0 um wide and 113.6 um tall, 568.12 um2 as
`signoff run signoff/lubsr6_column.toml` reports it, which passes DRC,
LVS, extraction and its row (`column_read_time`, word line to DOUT,
2.30 to 3.00 ns over the five corners, extracted, in the `.ci/run` of
commit 7e584d2). The extracted bitlines
carry 15.47 fF (BL) and 15.33 fF (BLB) of wire, against the 8 fF that the
schematic column estimates.

![column slice](doc/plots/lubsr6_column.png)

The 16 slices of the array, without the decoder, replica column,
sequencer and header, take about 9,100 um2.

### Corner crossings

`make crossings` runs `rail`, `rsnm`, `wsnm`, `hsnm`, `read` and `sleep` once,
with nominal devices, at ss_0C_1v62, ss_70C_1v62, ff_70C_1v62 and
ff_0C_1v98, at ff_70C_1v98 with the passives high and at ss_0C_1v62 with
them low, on the schematic, and `read` once more at 1.98 V at the two
high-supply crossings. `doc/results/crossings.md` keeps signoff's own
tables and lines from that run and names the commit. Every block worked
and every row that the runs judge held. The worst figures were a rail drop
of 255.8 to 378.1 mV (ff_70C_1v62 and ff_0C_1v98), a nominal read SNM of
345.7 mV (ff_70C_1v62), a read access of 3.71 ns (ss_0C_1v62), a kick of
81.7 mV at 1.98 V (ff_70C_1v98 with the passives high) and a retention
current of 10.3 nA (ff_0C_1v98). The passive corners moved nothing,
because the macro has no kit resistor or capacitor.

## Set-up

You need the machine's EDA tools (ngspice, xschem, Yosys, Icarus Verilog,
Magic, Netgen, KLayout) with the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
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

On a clean clone with an empty HOME, `.ci/run` took 1364 s (23 minutes) on this
machine's 8 cores on 2026-12-25, and 171.2 core-minutes (user plus sys).
That is within the 180 core-minutes that CI allows for, so on a 2-core
machine it would take about 86 minutes of the 120 that CI allows. The run of
commit 91ab308 with the extracted slice in every macro bench took 1578 s
and 198.7 core-minutes. Of the simulations,
`function` (five runs) and `read` (35 runs with the mismatch samples) take
about a third each, and `sleep`, `hsnm` and `sa_offset` most of the rest.
A macro run holds about 2.5 GB, so nothing else may simulate while CI runs.

| Target | What it does |
|---|---|
| `make` | netlists of the leaf schematics, the sequencer synthesised to kit cells and its SPICE netlist, the generated column, decoder and benches, the column slice's GDS |
| `make run` | the function bench at tt_27C_1v80 |
| `make test` | logic tests, pytest, `signoff run`, pending list |
| `make logic` | reset test and self-checking bench of the sequencer, RTL and gates |
| `make layout` | the column slice's GDS (`build/gds/`) and its picture (`doc/plots/lubsr6_column.png`) |
| `make crossings` | each block's shortest bench at the corner crossings (`doc/results/crossings.md`) |
| `make gamma` | the cell's Gamma sweep at tt, 1.62 V (`doc/results/gamma_tt_1v62.csv`, `doc/plots/gamma.png`) |
| `make wl_rail_sweep` | DC sweep of the four trim codes at tt (`doc/results/wl_rail_trim_tt.csv`) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | the rising edge starts an access; stopped low in sleep |
| RESET_N | input | asynchronous, active low; puts the macro in sleep |
| SLEEP | input | high requests sleep; its falling edge requests wake |
| READY | output | high while the macro accepts accesses |
| EN, WE | input | access enable; write when WE is high |
| ADDR[3:0] | input | word address |
| DIN[15:0] | input | write data |
| DOUT[15:0] | output | read data, held until the next read and through sleep |
| TRIM[1:0] | input | underdrive trim; 2'b10 is the mid code |

ADDR, EN, WE and DIN are held by latches that are open while CLK is low.
They close at the rising edge and reopen only after the word line and the
write drivers have closed, so DIN may change at the falling edge of a write.
READY rises on the fourth rising edge of CLK after SLEEP falls.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | column, decoder, replica column and top; `gen_levels.py` writes the column and decoder |
| `layout/` | Magic Tcl scripts of the column slice and its leaf cells |
| `rtl/`, `synth/`, `tb/` | sequencer, its Yosys script and its Icarus benches |
| `benches/` | sign-off benches; `tools/gen_benches.py` writes function, read and sleep |
| `benches/unit/` | one bench for each leaf cell from the first cut; neither `make test` nor CI runs them |
| `tools/` | SNM extraction, Gamma and trim sweeps, netlist conversion of the sequencer |
| `signoff/` | sign-off configurations of the macro and of the drawn slice, the copy of the locked limits, the pending list; `signoff/crossings/` holds the corner crossings, which CI does not run |
| `tests/faults/` | planted faults, each a patch applied to a copy |
| `doc/` | cell sizing, design review, design failures |
