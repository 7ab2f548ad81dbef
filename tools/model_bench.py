#!/usr/bin/env python3
"""lubsr6 model bench"""

import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_benches as macro  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_SPICE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SEQUENCER = ROOT / "build/netlist/lubsr6_sequencer.spice"
LEVELS = [ROOT / level for level in macro.LEVELS]
TOP = ROOT / "spice/lubsr6.spice"

WORDS = 16
BITS = 16
ROW = 15                  # far end of the decoder
WORD = macro.checkerboard(ROW)
EDGE = 0.1e-9
RESET_RELEASE = 1e-9
WAKE_EDGES = [3e-9, 6e-9, 9e-9, 12e-9]
WAKE_HIGH = 1.5e-9
WRITE_HIGH = 8e-9
WRITE_LOW = 8e-9
READ_HIGH = macro.PERIOD / 2
SETTLE = 12e-9            # read edge to the end of a run
NUMBER = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"


class BenchError(Exception):
    pass


def say(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def ns(seconds):
    return macro.ns(seconds)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"(" + NUMBER + r")([fpnumk]?)", text.strip().lower())
    if not match:
        raise BenchError(f"can't read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subckt_body(path, name):
    lines, inside = [], False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise BenchError(f"no subcircuit {name} in {path}")


def port_capacitance(path, cell, port):
    """Sum every capacitor on a port of a cell, to whatever node it goes."""
    total = 0.0
    for line in subckt_body(path, cell):
        words = line.split()
        if words and words[0][0] in "cC" and port in words[1:3]:
            total += spice_value(words[3])
    return total


def top_wires():
    """Estimated wires of the top level, by net."""
    wires = {}
    for line in subckt_body(TOP, "lubsr6"):
        words = line.split()
        if words and words[0].startswith("cwire_"):
            wires[words[1]] = words[3]
    return wires


def kit_extras(netlist, folder):
    """Kit cells that the decks use and the bench's netlist does not hold."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", pathlib.Path(netlist).read_text(), re.M))
    used = set()
    for path in [SEQUENCER, *LEVELS]:
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", path.read_text(), re.M))
    used |= {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"}
    missing = sorted(used - defined)
    library = KIT_SPICE.read_text() if missing else ""
    lines = ["* kit cells taken from the kit library"]
    for name in missing:
        say(f"taking {name} from the kit library")
        match = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s.*?^\.ends\b.*?$", library, re.M | re.S)
        if not match:
            raise BenchError(f"no subcircuit {name} in {KIT_SPICE}")
        lines.append(match.group(0))
    path = folder / "kit_extra.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def sequencer_driver(net):
    """Extracted kit buffer that drives a sequencer output, so that a bench can drive the net as the macro does."""
    for line in SEQUENCER.read_text().splitlines():
        words = line.split()
        if len(words) == 8 and words[0].startswith("X") and words[6] == net \
                and re.fullmatch(r"lubsr6_hd_(clk)?buf_\d+", words[7]):
            return words[7]
    raise BenchError(f"no kit buffer drives {net} in {SEQUENCER}")


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_spice(folder, name, lines, wanted):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    say(f"ngspice {deck.name}")
    before = child_seconds()
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    say(f"{deck.name} took {child_seconds() - before:.1f} s of CPU")
    text = log.read_text()
    if status != 0:
        raise BenchError(f"ngspice exit {status} on {deck.name}; see {log}")

    # A preset on a missing node is only a warning, and leaves that latch to the operating point.
    if "IC on non-existent node" in text:
        raise BenchError(f"{deck.name} presets a node that the netlist lacks; see {log}")
    results = dict(re.findall(r"^result (\w+) = (" + NUMBER + r")\s*$", text, re.M))
    missing = [key for key in wanted if key not in results]
    if missing:
        raise BenchError(f"{deck.name} gave no {', '.join(missing)}; see {log}")
    return {key: float(results[key]) for key in wanted}


def deck_head(title, env, extra, levels=()):
    out = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
           f".include {extra}"]
    out += [f".include {level}" for level in levels]
    out += ["", "vdd vdd 0 {vdd}", "vbench vb 0 {vdd}", "vmid mid 0 {vdd/2}", ""]
    return out


def driven(pin, source):
    """An input from a kit buffer on the bench supply."""
    return [f"xdrv_{pin} src_{pin} 0 0 vb vb {pin} sky130_fd_sc_hd__buf_2",
            f"vsrc_{pin} src_{pin} 0 {source}"]


def level(value):
    return "{vdd}" if value else "0"


def pulse_clock(edges, highs):
    points = ["0 0"]
    for rise, high in zip(edges, highs):
        points.append(f"{ns(rise)} 0 {ns(rise + EDGE)} {{vdd}}")
        points.append(f"{ns(rise + high)} {{vdd}} {ns(rise + high + EDGE)} 0")
    return "pwl(" + " ".join(points) + ")"


def step(start_value, when, end_value):
    return (f"pwl(0 {level(start_value)} {ns(when)} {level(start_value)} "
            f"{ns(when + EDGE)} {level(end_value)})")


def control_meas(read_edge, prefix=""):
    """Stage times of one read on the control nets, as vectors in ns."""
    node = (lambda name: f"v({prefix}{name})")
    lines = [
        "let vmid = supply / 2",
        f"meas tran tclk when v(clk)=v(mid) rise=1 td={ns(read_edge - 1e-9)}",
        f"meas tran twlen when {node('wlen_n')}=v(mid) fall=1 td={ns(read_edge - 0.5e-9)}",
        f"meas tran vrail_at find {node('vrail')} at={ns(read_edge)}",
        "let half_rail = vrail_at / 2",
        f"meas tran twl when {node(f'wl{ROW}')}=$&half_rail rise=1 td={ns(read_edge)}",
        f"meas tran trdone when {node('rdone')}=v(mid) rise=1 td={ns(read_edge)}",
        f"meas tran tsae when {node('sae')}=v(mid) rise=1 td={ns(read_edge)}",
    ]
    return lines


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "result {name} = $&{name}"']


def rail_deck(env, extra):
    out = deck_head("* lubsr6 model bench, word-line rail at rest", env, extra)
    out.append("xrail vdd 0 bleed_en trim1 trim0 wmode vrail lubsr6_wl_rail")
    out += driven("bleed_en", "{vdd}") + driven("trim1", "{vdd}") + driven("trim0", "0")
    out += driven("wmode", "0")
    out += [".control", "op", *echo("vdd", "v(vdd)"), *echo("vrail", "v(vrail)"),
            *echo("vwl", "v(xrail.vwl)"),
            ".endc", ".end"]
    return out


def read_start(rail, prefix):
    """Array supply and rail at their awake levels, so that the wake does not slow the read."""
    return [f".ic v({prefix}vdda)={rail['vdd']:.5f} v({prefix}vrail)={rail['vrail']:.5f}"
            f" v({prefix}xrail.vwl)={rail['vwl']:.5f}"]


def control_deck(env, extra, rail):
    """Sequencer, rail, header, decoder and replica; the columns only as their loads."""
    netlist = env["SIGNOFF_NETLIST"]
    wires = top_wires()

    # Read 6 ns after the last wake edge, because at ss_0C_1v62 EN reaches
    # en_q about 2 ns after that edge falls, and an earlier read edge would
    # time en_q instead of CLK.
    read_edge = WAKE_EDGES[-1] + 6e-9

    # Run 6 ns past the falling edge, because at ss_0C_1v62 RDONE falls about
    # 3 ns after it, PRE_N first and the replica reset after that.
    stop = read_edge + READ_HIGH + 6e-9
    word_lines = " ".join(f"wl{row}" for row in range(WORDS - 1, -1, -1))
    out = deck_head("* lubsr6 model bench, control path", env, extra,
                    [SEQUENCER, ROOT / "spice/lubsr6_decoder.spice", ROOT / "spice/lubsr6_replica.spice"])
    out += [
        "* control blocks, connected as in the macro",
        "xseq clk reset_n sleep en we addr3 addr2 addr1 addr0 rdone a3 a2 a1 a0",
        "+ wlen_n wmode wden dle pre_n sae hdr_n bleed_en ready replica_off vdd 0 lubsr6_sequencer",
        "xhdr hdr_n vdd vdda lubsr6_header",
        "xrail vdd 0 bleed_en trim1 trim0 wmode vrail lubsr6_wl_rail",
        f"xdec a3 a2 a1 a0 wlen_n vrail vdd 0 {word_lines} lubsr6_decoder",
        "xrep wlen_n replica_off pre_n rdone bleed_en vrail vdd vdda 0 lubsr6_replica",
    ]
    for net, value in wires.items():
        out.append(f"cwire_{net} {net} 0 {value}")
    out.append("")

    # loads of 16 slices
    out.append("* the 16 slices as loads, with cells on the selected word line, sense")
    out.append("* amplifiers on SAE, precharge on PRE_N and the extracted wires of every slice")
    for column in range(BITS):
        out.append(f"xload_cell{column} vdd vdd wl{ROW} vdda 0 lq{column} lqb{column} lubsr6_bitcell")
        out.append(f"xload_sa{column} vdd split sae load_dout{column} vdd 0 lubsr6_sense_amp")
        out.append(f"xload_pre{column} vdd vdd pre_n vdd lubsr6_precharge")
    out.append("vsplit split 0 {vdd - 0.1}")
    for port in [f"WL{row}" for row in range(WORDS)] + ["SAE", "PRE_N", "DLE", "WDEN"]:
        value = BITS * port_capacitance(netlist, "lubsr6_column", port)
        out.append(f"cslice_{port.lower()} {port.lower()} 0 {value:.4e}")
    out.append("")

    # stimulus
    out.append("* inputs through kit buffers, a wake and one read of the far row")
    out += driven("clk", pulse_clock(WAKE_EDGES + [read_edge], [WAKE_HIGH] * 4 + [READ_HIGH]))
    out += driven("reset_n", step(0, RESET_RELEASE, 1))
    out += driven("sleep", "0")
    out += driven("en", step(1, read_edge + 1e-9, 0))
    out += driven("we", "0")
    for bit in range(4):
        out += driven(f"addr{bit}", level((ROW >> bit) & 1))
    out += driven("trim1", "{vdd}") + driven("trim0", "0")
    out += read_start(rail, "")
    out.append("")

    out += [".control", "set num_threads=1",
            f"save v(clk) v(mid) v(vdd) v(wlen_n) v(vrail) v(wl{ROW}) v(rdone) v(sae) v(pre_n)",
            f"tran {ns(EDGE)} {ns(stop)}",
            "meas tran supply find v(vdd) at=1n"]
    out += control_meas(read_edge)
    out.append(f"meas tran tpre when v(pre_n)=v(mid) fall=1 td={ns(read_edge)}")
    out.append("meas tran trdone_fall when v(rdone)=v(mid) fall=1 td=tpre")
    out += stage_echoes()
    out += echo("t_replica_reset", "(trdone_fall - tpre) * 1e9")
    out += echo("t_wl_sae", "(tsae - twl) * 1e9")
    out += [".endc", ".end"]
    return out


def stage_echoes():
    """Print the stages of the control path from the edges that both decks measure."""
    out = []
    for name, expression in (("t_clk_wlen", "(twlen - tclk) * 1e9"),
                             ("t_word_line", "(twl - twlen) * 1e9"),
                             ("t_replica", "(trdone - twlen) * 1e9"),
                             ("t_rdone_sae", "(tsae - trdone) * 1e9")):
        out += echo(name, expression)
    return out


def sense_deck(env, extra, rail, timing):
    """Two extracted slices read a 1 and a 0 at once, with the other 14 as loads."""
    netlist = env["SIGNOFF_NETLIST"]
    wires = top_wires()
    start = 2e-9
    sae_edge = start + (timing["t_replica"] + timing["t_rdone_sae"]) * 1e-9
    stop = sae_edge + 6e-9
    word_lines = " ".join(f"wl{row}" for row in range(WORDS - 1, -1, -1))
    out = deck_head("* lubsr6 model bench, sense amplifier and output latch", env, extra,
                    [SEQUENCER, ROOT / "spice/lubsr6_decoder.spice", ROOT / "spice/lubsr6_replica.spice"])
    out += [
        "* rows as in the macro, far row selected",
        "xhdr hdr_n vdd vdda lubsr6_header",
        "xrail vdd 0 bleed_en trim1 trim0 wmode vrail lubsr6_wl_rail",
        f"xdec a3 a2 a1 a0 wlen_n vrail vdd 0 {word_lines} lubsr6_decoder",
        "xrep wlen_n replica_off pre_n rdone bleed_en vrail vdd vdda 0 lubsr6_replica",
        "xrdone_load rdone 0 0 vdd vdd rdone_b sky130_fd_sc_hd__inv_1",
    ]
    for net, value in wires.items():
        out.append(f"cwire_{net} {net} 0 {value}")
    out.append("")
    out.append("* two slices read a 1 and a 0, each DOUT starting opposite")
    for name in ("one", "zero"):
        out.append(f"xcol_{name} {word_lines} din dout_{name} dle wden pre_n sae vdd vdda 0 lubsr6_column")
        out.append(f"xload_{name} dout_{name} 0 0 vb vb dout_{name}_b sky130_fd_sc_hd__inv_1")
        out.append(f"cwire_dout_{name} dout_{name} 0 10f")
    out.append("* the other 14 slices as loads")
    for column in range(BITS - 2):
        out.append(f"xload_cell{column} vdd vdd wl{ROW} vdda 0 lq{column} lqb{column} lubsr6_bitcell")
        out.append(f"xload_sa{column} vdd split sae load_dout{column} vdd 0 lubsr6_sense_amp")
        out.append(f"xload_pre{column} vdd vdd pre_n vdd lubsr6_precharge")
    out.append("vsplit split 0 {vdd - 0.1}")
    for port in [f"WL{row}" for row in range(WORDS)] + ["SAE", "PRE_N", "DLE", "WDEN"]:
        value = (BITS - 2) * port_capacitance(netlist, "lubsr6_column", port)
        out.append(f"cslice_{port.lower()} {port.lower()} 0 {value:.4e}")
    out.append("")

    out.append("* sequencer drivers, SAE after WLEN_N by the replica and gate delays of the control path")
    for net, source in (("wlen_n", step(1, start, 0)), ("pre_n", step(0, start, 1)),
                        ("sae", step(0, sae_edge, 1))):
        out.append(f"x{net} src_{net} 0 0 vdd vdd {net} {sequencer_driver(net.upper())}")
        out.append(f"vsrc_{net} src_{net} 0 {source}")
    out += driven("dle", "{vdd}") + driven("wden", "0") + driven("din", "0")
    out += driven("hdr_n", "0") + driven("bleed_en", "{vdd}") + driven("wmode", "0")
    out += driven("replica_off", "0")
    out += driven("trim1", "{vdd}") + driven("trim0", "0")
    for bit in range(4):
        out += driven(f"a{bit}", level((ROW >> bit) & 1))
    out.append("")

    high = f"{rail['vdd']:.5f}"
    out.append("* cells in a checkerboard, the far row as given")
    for name, value in (("one", 1), ("zero", 0)):
        for row in range(WORDS):
            bit = value if row == ROW else row % 2
            q, qb = (high, "0") if bit else ("0", high)
            out.append(f".ic v(xcol_{name}.q{row})={q} v(xcol_{name}.qb{row})={qb}")
        q, qb = ("0", high) if value else (high, "0")
        out.append(f".ic v(xcol_{name}.{macro.LATCH})={q} v(xcol_{name}.{macro.LATCH}_n)={qb}")
    out.append("")

    out += [".control", "set num_threads=1",
            f"save v(mid) v(vdd) v(wlen_n) v(vrail) v(wl{ROW}) v(sae) v(dout_one) v(dout_zero)"
            " v(xcol_one.bl) v(xcol_one.blb)",
            f"tran {ns(EDGE)} {ns(stop)}",
            "meas tran supply find v(vdd) at=1n",
            "let vmid = supply / 2",
            f"meas tran twlen when v(wlen_n)=v(mid) fall=1 td={ns(start - 0.5e-9)}",
            f"meas tran vrail_at find v(vrail) at={ns(start)}",
            "let half_rail = vrail_at / 2",
            f"meas tran twl when v(wl{ROW})=$&half_rail rise=1 td={ns(start)}",
            f"meas tran tsae when v(sae)=v(mid) rise=1 td={ns(start)}",
            "meas tran bl_sae find v(xcol_one.bl) at=tsae",
            "meas tran blb_sae find v(xcol_one.blb) at=tsae",
            "meas tran tone when v(dout_one)=v(mid) rise=1 td=tsae",
            "meas tran tzero when v(dout_zero)=v(mid) fall=1 td=tsae"]
    out += echo("t_sense_one", "(tone - tsae) * 1e9")
    out += echo("t_sense_zero", "(tzero - tsae) * 1e9")
    out += echo("t_wl_sae", "(tsae - twl) * 1e9")
    out += echo("split_mv", "abs(bl_sae - blb_sae) * 1000")
    out += [".endc", ".end"]
    return out


def macro_deck(env, extra, rail):
    """Whole macro, slice extracted: wake, write the far row, read it."""
    write_edge = WAKE_EDGES[-1] + 3e-9
    read_edge = write_edge + WRITE_HIGH + WRITE_LOW
    stop = read_edge + SETTLE

    class Run:
        title = "* lubsr6 model bench, macro read"
        stimulus = macro.Stimulus()

    stimulus = Run.stimulus
    stimulus.set("reset_n", 0.0, 0)
    stimulus.set("reset_n", RESET_RELEASE, 1)
    stimulus.set("sleep", 0.0, 0)
    stimulus.set("en", 0.0, 1)
    stimulus.set("we", 0.0, 1)
    for bit in range(4):
        stimulus.set(f"addr{bit}", 0.0, (ROW >> bit) & 1)
    for bit in range(BITS):
        stimulus.set(f"din{bit}", 0.0, (WORD >> bit) & 1)
    stimulus.set("we", write_edge + 1e-9, 0)
    stimulus.set("en", read_edge + 1e-9, 0)

    clock = pulse_clock(WAKE_EDGES + [write_edge, read_edge], [WAKE_HIGH] * 4 + [WRITE_HIGH, READ_HIGH])
    out = [line.replace("$ROOT", str(ROOT)) for line in macro.header(Run)
           if "gen_benches" not in line]
    out[1:1] = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                f".include {extra}"]
    out += macro.drivers(Run, clock)
    out.append("* DOUT starts opposite to the word read")
    out += macro.dout_states(WORD ^ 0xFFFF, "ic")
    out += read_start(rail, "xmacro.")
    out.append("")

    douts = " ".join(f"v(dout{bit})" for bit in range(BITS))
    out += [".control", "set num_threads=1",
            f"save v(clk) v(mid) v(vdd) {douts} v(xmacro.wlen_n) v(xmacro.vrail)"
            f" v(xmacro.wl{ROW}) v(xmacro.rdone) v(xmacro.sae)",
            f"tran {ns(EDGE)} {ns(stop)}",
            "meas tran supply find v(vdd) at=1n"]
    out += control_meas(read_edge, "xmacro.")
    out += ["let errors = 0", "let last = 0", "let found = 1"]
    for bit in range(BITS):
        value = (WORD >> bit) & 1
        out += [f"let d{bit} = -1",
                f"meas tran d{bit} when v(dout{bit})=v(mid) {'rise' if value else 'fall'}=1 td=tclk",
                f"if d{bit} < 0", "  let found = 0", "end",
                f"if d{bit} > last", f"  let last = d{bit}", "end",
                f"meas tran s{bit} find v(dout{bit}) at={ns(stop - 0.5e-9)}",
                f"if s{bit} {'<' if value else '>'} vmid", "  let errors = errors + 1", "end"]
    out += ["if found = 1 & errors = 0"]
    out += ["  " + line for line in echo("t_access", "(last - tclk) * 1e9")]
    out += ["end"]
    out += echo("errors", "errors")
    out += stage_echoes()
    out += echo("t_sae_dout", "(last - tsae) * 1e9")
    out += [".endc", ".end"]
    return out


def model_bench(parameters):
    """Icarus top: wake, write two rows, read them, time the second read."""
    overrides = ",\n    ".join(f".{name}({value:.4f})" for name, value in parameters.items())
    return f"""// lubsr6 model read
`timescale 1ns / 1ps

module model_read;

  logic        CLK = 1'b0;
  logic        RESET_N = 1'b1;
  logic        SLEEP = 1'b0;
  logic        EN = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  ADDR = '0;
  logic [15:0] DIN = '0;
  logic [1:0]  TRIM = 2'b10;
  wire  [15:0] DOUT;
  wire         READY;
  realtime     edge_at, last_change;
  int          failures = 0;

  lubsr6_model #(
    {overrides}
  ) dut (.*);

  always #12.5 CLK = ~CLK;

  always @(DOUT)
    last_change = $realtime;

  // Drive an access just after a rising edge
  task automatic access(input bit write, input logic [3:0] address, input logic [15:0] data);
    @(posedge CLK);
    #1.0;
    EN = 1'b1;
    WE = write;
    ADDR = address;
    DIN = data;
  endtask

  initial begin
    #0.5 RESET_N = 1'b0;
    #2.0 RESET_N = 1'b1;
    wait (READY === 1'b1);
    access(1'b1, 4'd{ROW}, 16'h{WORD:04x});
    access(1'b1, 4'd0, 16'h{WORD ^ 0xFFFF:04x});
    access(1'b0, 4'd0, '0);
    access(1'b0, 4'd{ROW}, '0);
    @(posedge CLK);
    edge_at = $realtime;
    #1.0 EN = 1'b0;
    @(posedge CLK);
    if (DOUT !== 16'h{WORD:04x}) begin
      failures++;
      $display("read %h, expected %h", DOUT, 16'h{WORD:04x});
    end
    $display("result t_access_sum = %0.4f", dut.T_ACCESS);
    $display("result failures = %0d", failures);
    if (failures == 0 && last_change > edge_at)
      $display("result t_access_model = %0.4f", last_change - edge_at);
    $finish;
  end

endmodule
"""


def run_model(folder, parameters):
    bench = folder / "model_read.sv"
    bench.write_text(model_bench(parameters))
    binary = folder / "model_read.vvp"
    log = folder / "model_read.log"
    say("iverilog model_read.sv")
    compile_status = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_read", "-o", str(binary),
         str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
         str(ROOT / "rtl/lubsr6_sequencer.sv"), str(ROOT / "rtl/lubsr6_model.sv"), str(bench)],
        cwd=folder, capture_output=True, text=True)
    if compile_status.returncode != 0:
        raise BenchError("iverilog failed:\n" + compile_status.stderr)
    with open(log, "w") as out:
        status = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    results = dict(re.findall(r"^result (\w+) = (" + NUMBER + r")\s*$", text, re.M))
    if status != 0 or "t_access_model" not in results:
        raise BenchError(f"the model read failed; see {log}")
    return float(results["t_access_model"]), float(results["t_access_sum"])


def main():
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
        for path in [SEQUENCER, *LEVELS]:
            if not path.is_file():
                raise BenchError(f"missing {path}; run make")
        extra = kit_extras(env["SIGNOFF_NETLIST"], folder)
        say(f"corner {env['SIGNOFF_CORNER']}, vdd {env['SIGNOFF_VDD']}")

        # rail level, then the control path
        rail = run_spice(folder, "rail", rail_deck(env, extra), ["vdd", "vrail", "vwl"])
        control = run_spice(folder, "control", control_deck(env, extra, rail),
                            ["t_clk_wlen", "t_word_line", "t_replica", "t_rdone_sae",
                             "t_replica_reset", "t_wl_sae"])
        for key, value in control.items():
            say(f"control {key} {value:.4f} ns")

        # sense amplifier with the control path's timing
        sense = run_spice(folder, "sense", sense_deck(env, extra, rail, control),
                          ["t_sense_one", "t_sense_zero", "t_wl_sae", "split_mv"])
        say(f"sense: 1 in {sense['t_sense_one']:.4f} ns, 0 in {sense['t_sense_zero']:.4f} ns, "
            f"word line to SAE {sense['t_wl_sae']:.4f} ns, split {sense['split_mv']:.1f} mV")
        t_sense = max(sense["t_sense_one"], sense["t_sense_zero"])

        # model in Icarus
        parameters = {
            "T_CLK_WLEN": control["t_clk_wlen"],
            "T_WORD_LINE": control["t_word_line"],
            "T_REPLICA": control["t_replica"],
            "T_REPLICA_RESET": control["t_replica_reset"],
            "T_RDONE_SAE": control["t_rdone_sae"],
            "T_SENSE": t_sense,
        }
        if min(parameters.values()) <= 0:
            raise BenchError("a block delay is not positive: " + repr(parameters))
        model, total = run_model(folder, parameters)
        say(f"model read {model:.4f} ns, parameters add up to {total:.4f} ns")

        # whole macro on transistors
        reference = run_spice(folder, "macro", macro_deck(env, extra, rail),
                              ["t_access", "errors", "t_clk_wlen", "t_replica", "t_rdone_sae",
                               "t_sae_dout"])
        say("macro stages: " + ", ".join(f"{key} {value:.4f}" for key, value in reference.items()))
        say(f"simulations took {child_seconds():.1f} s of CPU")
    except BenchError as error:
        say(f"FAILED: {error}")
        return 1

    error_pct = abs(model - reference["t_access"]) / reference["t_access"] * 100
    print(f"t_access_model_ns = {model:.4f}")
    print(f"t_access_ns = {reference['t_access']:.4f}")
    print(f"t_access_error_pct = {error_pct:.3f}")
    for name, value in parameters.items():
        print(f"{name.lower()}_ns = {value:.4f}")
    print(f"vrail_v = {rail['vrail']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
