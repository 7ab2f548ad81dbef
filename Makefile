# lubsr6 build, run and test
#
#   make          netlists of the leaf schematics, the sequencer synthesised to
#                 kit cells, its SPICE netlist, the generated netlists and benches,
#                 the column slice's GDS
#   make layout   the column slice's GDS and its picture
#   make run      the main job: the whole macro at the typical corner
#   make test     logic tests, pytest, signoff run on each configuration, pending list
#   make gamma    the cell's Gamma sweep (CSV and PNG)
#   make crossings  each block's shortest bench at the corner crossings
#   make flow-wires  the sequencer's wire table from the routed flow
#   make datasheet-runs   the sweeps behind the datasheet's curves, recorded in doc/results
#   make datasheet-plots  the datasheet's curves from the recorded results

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
# parallel runs of signoff run; eight macro runs side by side slow each other,
# so four use less CPU time in all
SIGNOFF_JOBS ?= 4
CONFIG := signoff/lubsr6.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

SEQUENCER_PORTS := CLK RESET_N SLEEP EN WE ADDR3 ADDR2 ADDR1 ADDR0 RDONE \
  A3 A2 A1 A0 WLEN_N WMODE WDEN DLE PRE_N SAE HDR_N BLEED_EN READY REPLICA_OFF VDD VSS
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS := build/kit/lubsr6_hd_cells.spice
SEQUENCER_WIRES := flow/lubsr6_sequencer_wires.txt
IVERILOG := iverilog -g2012
IVERILOG_KIT := $(IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=\#1 \
  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

GENERATED_SPICE := spice/lubsr6_column.spice spice/lubsr6_decoder.spice
GENERATED_BENCHES := benches/function.sp benches/read.sp benches/sleep.sp

.PHONY: all netlists sequencer run test logic pytest signoff gamma wl_rail_sweep crossings clean flow-wires \
  datasheet-runs datasheet-plots

all: netlists sequencer $(GENERATED_SPICE) $(GENERATED_BENCHES) build/netlist/lubsr6_column_full.spice \
  build/gds/lubsr6_column.gds

netlists: $(NETLISTS)

sequencer: build/netlist/lubsr6_sequencer.spice

# netlist each leaf schematic as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# sequencer: synthesis to sky130_fd_sc_hd, then a SPICE netlist of kit cells
build/synth/lubsr6_sequencer.v: rtl/lubsr6_sequencer.sv synth/lubsr6_sequencer.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c synth/lubsr6_sequencer.tcl
	@test -s $@

build/netlist/lubsr6_sequencer.spice: build/synth/lubsr6_sequencer.v $(KIT_CELLS) $(SEQUENCER_WIRES) \
  tools/yosys_to_spice.py
	@mkdir -p build/netlist
	$(PYTHON) tools/yosys_to_spice.py $< $@ --top lubsr6_sequencer --ports "$(SEQUENCER_PORTS)" \
	  --cells $(KIT_CELLS) --wires $(SEQUENCER_WIRES)

# kit cells of the sequencer from their drawn layouts, checked against the kit netlists
$(KIT_CELLS): build/synth/lubsr6_sequencer.v tools/extract_kit_cells.py tools/check_kit_cells.py
	$(PYTHON) tools/extract_kit_cells.py $< $@
	$(PYTHON) tools/check_kit_cells.py $@

# sequencer wire table from the routed block, committed; the flow takes about 10 minutes
flow-wires:
	SIGNOFF_DIR=$(CURDIR)/build/flow flow/run.sh
	$(PYTHON) tools/flow_wires.py build/flow/orfs/results/sky130hd/lubsr6_sequencer/base/6_final.spef \
	  $(SEQUENCER_WIRES)

# column slice with its leaf cells, the schematic that the layout is matched to
COLUMN_LEAVES := bitcell precharge write_driver sense_amp
build/netlist/lubsr6_column_full.spice: spice/lubsr6_column.spice $(foreach leaf,$(COLUMN_LEAVES),build/netlist/lubsr6_$(leaf).spice)
	cat $^ > $@

# regular netlists typed by a script, committed beside it
$(GENERATED_SPICE) &: spice/gen_levels.py
	$(PYTHON) spice/gen_levels.py

$(GENERATED_BENCHES) &: tools/gen_benches.py
	$(PYTHON) tools/gen_benches.py --out benches

# main job: the function bench on the whole macro at the typical corner
run: all
	$(SIGNOFF) sim $(CONFIG) function --corner tt_27C_1v80 --samples 0

# sequencer logic: its own bench, then the reset test and the bench around the
# macro model, each on the RTL and on the gates
logic: build/synth/lubsr6_sequencer.v
	@mkdir -p build/logic
	$(IVERILOG_KIT) -s tb_sequencer -o build/logic/bench_rtl.vvp tb/tb_sequencer.sv rtl/lubsr6_sequencer.sv
	$(IVERILOG_KIT) -s tb_sequencer -o build/logic/bench_gates.vvp tb/tb_sequencer.sv build/synth/lubsr6_sequencer.v
	@status=0; for run in bench_rtl bench_gates; do \
	  vvp -n build/logic/$$run.vvp > build/logic/$$run.log 2>&1 || status=1; \
	  line=$$(grep -E '^failures = [0-9]+$$' build/logic/$$run.log | tail -1); \
	  echo "$$run: $${line:-no result line}"; \
	  case "$$line" in *" = 0") ;; *) status=1 ;; esac; \
	done; \
	tb/run_logic.sh > build/logic/logic.log || status=1; \
	cat build/logic/logic.log; \
	grep -c '^unknown_outputs = 0$$' build/logic/logic.log | grep -qx 2 || status=1; \
	grep -c '^failures = 0$$' build/logic/logic.log | grep -qx 2 || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

test: all logic pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

gamma: netlists
	$(PYTHON) tools/gamma.py

wl_rail_sweep: netlists
	$(PYTHON) tools/wl_rail_sweep.py

# corner crossings outside CI, one run of each block's shortest bench
crossings: all
	tools/crossings.sh

# datasheet curves: the sweeps take about 40 core-minutes, the plots seconds
datasheet-runs: all
	tools/datasheet_runs.sh

datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py

# column slice layout: leaf cells and the slice in GDS, and its picture
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)
LAYOUT_LEAVES := build/gds/lubsr6_bitcell.gds build/gds/lubsr6_precharge.gds build/gds/lubsr6_write_driver.gds \
  build/gds/lubsr6_sense_amp.gds

.PHONY: layout
layout: build/gds/lubsr6_column.gds doc/plots/lubsr6_column.png

$(LAYOUT_LEAVES) &: $(wildcard layout/*.tcl)
	$(MAGIC) layout/lubsr6_leaves.tcl < /dev/null

build/gds/lubsr6_column.gds: $(wildcard layout/*.tcl) | $(LAYOUT_LEAVES)
	$(MAGIC) layout/lubsr6_column.tcl < /dev/null
	@test -s $@

doc/plots/lubsr6_column.png: build/gds/lubsr6_column.gds layout/lubsr6_plot.py
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/lubsr6_plot.py $< $@

clean:
	rm -rf build
