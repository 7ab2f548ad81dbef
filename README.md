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
 | 16 row     |  |    |  |   |   |  4 active cells,|         |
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

Every figure below comes from the schematic, because no layout is drawn yet.
They were made by `signoff run signoff/lubsr6.toml` on 2026-12-25, which
ended SIGNOFF OPEN with the rows below marked pending. Each figure is the
worst over the corners and mismatch samples that the row names. The limits
are the specification's.

| Row | Limit | Result, schematic | Worst at | Status |
|---|---|---|---|---|
| function_typical | 0 wrong bits | 0 | tt_27C_1v80 | met |
| function | 0 wrong bits | 0 at all five corners | | met |
| t_access | 8 ns at 1.62 V | 3.90 ns | ss_0C_1v62 | met on the schematic; the slice is not drawn |
| t_access_mismatch | 8 ns, 10 samples | 3.98 ns | ss_0C_1v62, sample 9 | met on the schematic; the slice is not drawn |
| read_errors_mismatch | 0, 10 samples | 0 in 30 runs | | met on the schematic; the slice is not drawn |
| t_access_stretch | 5 ns | 3.90 ns | ss_0C_1v62 | met (stretch) |
| rsnm | 90 mV, mean - 3 sigma | 270.5 mV | ff_70C_1v98 | met |
| wsnm | 100 mV, mean - 3 sigma | 566.3 mV | fs_70C_1v62 | met |
| hsnm | 120 mV, mean - 3 sigma | 382.0 mV | ss_0C_1v62 | met |
| i_retention | 400 nA | 159.5 nA (upper bound) | ff_70C_1v98 | met |
| i_retention_stretch | 150 nA | 159.5 nA (upper bound) | ff_70C_1v98 | missed (stretch, gates nothing) |
| t_wake | 200 ns | 128.0 ns | ss_0C_1v62 | met |
| sleep_errors | 0 wrong bits | 0 | | met |
| idd | 150 uA at tt, 1.8 V | 129.2 uA | tt_27C_1v80 | met |
| logic_reset | 0 unknown outputs | 0 on the RTL and the gates | Icarus | met |
| logic_bench | 0 failed checks | no bench around the model yet | | pending |
| model_agreement | 15 % | no model yet | | pending |
| flow_drc, flow_setup/hold_slow/fast | 0 violations, no negative slack | no flow script yet | | pending |

The retention current is the bench's supply current while VDDA still rises
towards its clamp level from 1.0 V, so it includes the charging of the array
supply and is an upper bound. The supply current at the other corners is
149.7 uA (ff_70C_1v98), 113.4 uA (fs_70C_1v62), 110.4 uA (sf_0C_1v62) and
107.9 uA (ss_0C_1v62); the row holds only at tt. `signoff/pending` lists what
is not built: the slice layout, the model, the logic bench around the model,
the OpenROAD flow of the sequencer, the datasheet and the four planted
faults.

## Set-up

You need the machine's EDA tools (ngspice, xschem, Yosys, Icarus Verilog)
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

On a clean clone with an empty HOME, `.ci/run` took 1437 s (24 minutes) on
this machine's 8 cores on 2026-12-25, almost all of it in `signoff run`,
which ran its benches for 1432 s. In that run each of the five function runs
took 9 to 10 minutes, and they ran side by side.

| Target | What it does |
|---|---|
| `make` | netlists of the leaf schematics, the sequencer synthesised to kit cells and its SPICE netlist, the generated column, decoder and benches |
| `make run` | the function bench at tt_27C_1v80 |
| `make test` | logic tests, pytest, `signoff run`, pending list |
| `make logic` | reset test and self-checking bench of the sequencer, RTL and gates |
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
| `rtl/`, `synth/`, `tb/` | sequencer, its Yosys script and its Icarus benches |
| `benches/` | sign-off benches; `tools/gen_benches.py` writes function, read and sleep |
| `benches/unit/` | one bench for each leaf cell from the first cut; neither `make test` nor CI runs them |
| `tools/` | SNM extraction, Gamma and trim sweeps, netlist conversion of the sequencer |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | cell sizing, design review, design failures |
