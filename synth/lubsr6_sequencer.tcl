# lubsr6 sequencer synthesis

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir [expr {[info exists ::env(OUT_DIR)] ? $::env(OUT_DIR) : "build/synth"}]
file mkdir $out_dir

# Keep out cells that need extra supplies or are not plain logic
set dont_use {*lpflow* *probe* *clkinvlp* *macro_sparecell* *fill* *tap* *decap* *diode* *conb* *einv* *ebuf*}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

# Read kit cells and RTL
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/lubsr6_sequencer.sv
yosys hierarchy -check -top lubsr6_sequencer

# Map to generic cells
yosys synth -top lubsr6_sequencer -flatten

# Map latches and flip-flops
yosys dfflibmap -liberty $liberty {*}$dont_use_args

# Map logic
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_merge -share_all
yosys opt_clean -purge

# Report and write
yosys tee -o $out_dir/lubsr6_sequencer.stat stat -liberty $liberty
yosys write_verilog -noattr $out_dir/lubsr6_sequencer.v
