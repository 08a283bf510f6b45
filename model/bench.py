import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from model import alpha_power, netlist, read, sizing, sweep
from model.corners import ROOT, corner

sys.path.insert(0, str(ROOT / "scripts"))
import make_bench  # noqa: E402
import make_sram  # noqa: E402

OFFSET_SAMPLES = 20
ROW, COLUMN = 15, make_sram.CRITICAL_COLUMN
OFFSET_DECK = ROOT / "benches" / "column_offset.sp"
ADDRESS, NEIGHBOUR_ADDRESS = 0x7F, 0x7E
# the word of column 63 in row 11, the other row that the whole circuit holds as transistors
ONE_ADDRESS, ONE_NEIGHBOUR_ADDRESS = 0x6F, 0x6E
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICE_INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# reads of the transistor deck: column 63 read as 0 in its far cell and then as 1 in row 11,
# each with column 62 beside it holding the same bit, as the macro bench has it (0x00, then
# 0xFF against the high bl). The words start at these values, so the deck is two cycles long
# where writing them took four; dout starts at 0xFF, so each read must change it.
CYCLES = [("read", ADDRESS, 0), ("read", ONE_ADDRESS, 0)]
READS = {0: 0, 1: 1}


class BenchError(RuntimeError):
    pass


def settings():
    names = ("CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
    values = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [f"SIGNOFF_{name}" for name, value in values.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff sim or signoff run")
    try:
        vdd = float(values["VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {values['VDD']!r} is not a number") from None
    for name in ("HEADER", "NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"SIGNOFF_{name} {values[name]} is not a file")
    folder = Path(values["DIR"])
    init(folder)
    return {"corner": values["CORNER"], "vdd": vdd, "header": Path(values["HEADER"]),
            "netlist": Path(values["NETLIST"]), "folder": folder,
            "nominal": math.isclose(vdd, corner(values["CORNER"])["vdd"])}


def init(folder):
    """ngspice reads .spiceinit from the folder it runs in, so every run folder gets one: one thread a run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return folder


def log_trouble(output):
    """The first line of an ngspice log that voids its run, or None. A singular matrix in the operating
    point that gmin or source stepping then solved is no trouble; one left unsolved is."""
    fatal = re.search(r"(?im)^.*\b(error|aborted|timestep too small)\b.*$", output)
    if fatal:
        return fatal.group(0).strip()
    for singular in re.finditer(r"(?im)^.*\bsingular matrix\b.*$", output):
        if not re.search(r"(?im)^.*stepping completed\b", output[singular.end():]):
            return singular.group(0).strip()
    return None


def spice(folder, name, text, timeout=900):
    """Runs one deck single-threaded and returns its output; any error voids the run."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    command = ["ngspice", "-b", deck.name]
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    trouble = log_trouble(output)
    if done.returncode != 0 or trouble:
        where = trouble or f"exit {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({where}); see {folder / (name + '.log')}")
    print(f"* {name}: {time.monotonic() - started:.1f} s", file=sys.stderr)
    return output


def figures(output, names, where):
    found = {}
    for line in output.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{where}: no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


def wave_table(path, names):
    """Columns of a wrdata file: its time and one waveform per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise BenchError(f"{path.name}: {data.shape[1]} columns where {2 * len(names)} were expected")
    return {name: read.Waveform(data[:, 0], data[:, 2 * i + 1]) for i, name in enumerate(names)}


# alpha-power fits of every device size, at this corner and supply

def fits(ctx):
    folder = init(ctx["folder"] / "fit")
    devices = sweep.design_devices()
    try:
        curves = sweep.run(devices, ctx["corner"], folder, header=ctx["header"], vdd=ctx["vdd"])
    except sweep.SweepError as error:
        raise BenchError(str(error)) from None
    fitted = {}
    for device in devices:
        data = curves[device]
        try:
            params = alpha_power.fit_saturation(*data["gate"], ctx["vdd"])
            params |= alpha_power.fit_saturation_voltage(*data["drain"], params, ctx["vdd"])
        except alpha_power.FitError as error:
            raise BenchError(f"{sweep.name(device)}: {error}") from None
        kind, width, length = device
        try:
            slope = read.channel_length_modulation(*data["drain"], ctx["vdd"])
        except read.ModelError as error:
            raise BenchError(f"{sweep.name(device)}: {error}") from None
        fitted[sweep.name(device)] = params | {"type": kind, "w": width, "l": length, "cgate": data["cgate"],
                                               "cdrain": data["cdrain"], "idsat": float(data["gate"][1][-1]),
                                               "clm": slope}
    return fitted


# timing block: controller, row decoder and loaded row of a read

def kit_cells(names):
    """The kit's SPICE of the standard cells that are named, cut from its library file."""
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    wanted = set(names)
    found = {block[1]: block[0] for block in re.finditer(r"(?ms)^\.subckt (\S+) .*?^\.ends\b[^\n]*", library.read_text())
             if block[1] in wanted}
    missing = wanted - set(found)
    if missing or not wanted:
        raise BenchError(f"the kit has no {', '.join(sorted(missing)) or 'cells named'}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def controller_cells():
    text = (ROOT / "spice" / "controller.spice").read_text()
    return sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)))


def timing_deck(ctx, fitted, wires, blocks):
    """A read of ADDRESS through the controller and row decoder, into row ROW as transistors on lumped
    bitlines, the other rows lumped, and every line the controller drives loaded by the gates and wire
    of the whole circuit."""
    cell_wl = netlist.net_load(blocks["bitcell"], "wl", fitted)
    line_c = wires["periphery_wire_c"]
    columns, bits = make_sram.COLUMNS, make_sram.BITS
    femto = lambda value: f"{value * 1e15:.4g}f"
    pins = ["clk", "rst_n", "en", "we"] + [f"a{i}" for i in range(7)] + [f"d{i}" for i in range(8)]
    control = ([f"ra{i}" for i in range(4)] + ["wl_en", "rd", "pre_b"] + [f"wsel{i}" for i in range(8)]
               + [f"rsel_b{i}" for i in range(8)] + ["wen"] + [f"wd{i}" for i in range(8)])
    lines = ["timing block: controller, row decoder and row 15 in a read of 0x7F",
             f".include {ctx['header']}", f".include {ctx['netlist']}", ".include kit_cells.spice",
             f".include {ROOT / 'spice' / 'controller.spice'}", f".include {ROOT / 'spice' / 'wire_loads.spice'}",
             ".option klu", "vdd vdd 0 {vdd}", "vvss vss 0 0",
             "xcontrol " + " ".join(pins + ["rsel_off"] + control + ["vdd", "0"]) + " controller",
             "xdecoder " + " ".join([f"ra{3 - i}" for i in range(4)] + ["wl_en", "rd"] + [f"wl{r}" for r in range(16)]
                                    + ["sae", "rsel_off", "vdd", "0"]) + " row_decoder"]

    # the read row as the whole circuit has it, its far cell on wl15_63
    strap = f"sky130_fd_pr__res_generic_m1 w={wires['wl_strap_w']:g} l={wires['wl_strap_l']:g}"
    lines += make_sram.ladder(f"wl{ROW}", f"wl{ROW}", [f"wl{ROW}_{c}" for c in range(COLUMN)], strap, femto(wires["wl_wire_c"]))
    lines.append(f"rwl{ROW}_{COLUMN} wl{ROW}_{COLUMN - 1} wl{ROW}_{COLUMN} {strap}")
    lines.append(f"cwl{ROW}_{COLUMN} wl{ROW}_{COLUMN} 0 {femto(wires['wl_wire_c'])}")
    # the bitlines are free, each with the other cells' drains, its wire and its precharge, since the
    # access devices of the half-selected cells load the wordline more as their bitlines fall
    cell_bl = netlist.net_load(blocks["bitcell"], "bl", fitted)
    for c in range(columns):
        lines += [f"xcell{c} bl{c} blb{c} wl{ROW}_{c} vdd 0 bitcell", f"xprecharge{c} bl{c} blb{c} pre_b vdd precharge",
                  f"cbl{c} bl{c} 0 {femto((16 - 1) * cell_bl + 16 * wires['bl_wire_c'])}",
                  f"cblb{c} blb{c} 0 {femto((16 - 1) * cell_bl + 16 * wires['bl_wire_c'])}"]
    lines.append(".ic " + " ".join(f"v(xcell{c}.q)=0 v(xcell{c}.qb)={{vdd}} v(bl{c})={{vdd}} v(blb{c})={{vdd}}"
                                   for c in range(columns)))

    # other rows lumped
    for r in range(16):
        if r != ROW:
            load = (columns - 1) * (cell_wl + wires["wl_wire_c"])
            lines += [f"cwl{r}_near wl{r} 0 {femto(load / 2)}",
                      f"rwl{r} wl{r} wl{r}_far sky130_fd_pr__res_generic_m1 w={wires['wl_strap_w']:g} "
                      f"l={wires['wl_strap_l'] * columns:g}", f"cwl{r}_far wl{r}_far 0 {femto(load / 2)}"]

    # lines across the array: the gates they drive and their wire
    mux, sense, write = blocks["column_mux"], blocks["sense_amp"], blocks["write_driver"]
    # the precharge devices on pre_b are in the deck above
    loads = {"pre_b": bits * netlist.net_load(sense, "pre_b", fitted),
             "sae": bits * netlist.net_load(sense, "sae", fitted), "wen": bits * netlist.net_load(write, "wen", fitted)}
    for i in range(8):
        loads[f"wsel{i}"] = bits * netlist.net_load(mux, "wsel", fitted)
        loads[f"rsel_b{i}"] = bits * netlist.net_load(mux, "rsel_b", fitted)
        loads[f"wd{i}"] = netlist.net_load(write, "wd", fitted)
    for line, load in loads.items():
        wire = columns * line_c if line in ("pre_b", "sae", "wen") or line[:4] in ("wsel", "rsel") else 0.0
        lines.append(f"c{line} {line} 0 {femto(load + wire)}")
    lines.append(f"crsel_off rsel_off 0 {femto(16 * line_c)}")

    # inputs: a read of ADDRESS in the first cycle
    lines.append(f"vclk clk_source 0 pulse(0 {{vdd}} {make_bench.seconds(make_bench.FIRST_EDGE)} "
                 f"{make_bench.seconds(make_bench.EDGE)} {make_bench.seconds(make_bench.EDGE)} "
                 f"{make_bench.seconds(make_bench.PERIOD / 2 - make_bench.EDGE)} {make_bench.seconds(make_bench.PERIOD)})")
    lines.append(f"vrst_n rst_n_source 0 pwl(0 0 2n 0 {make_bench.seconds(2e-9 + make_bench.EDGE)} {{vdd}})")
    levels = {"en": 1, "we": 0} | {f"a{i}": (ADDRESS >> i) & 1 for i in range(7)} | {f"d{i}": 0 for i in range(8)}
    for pin in pins:
        if pin not in ("clk", "rst_n"):
            lines.append(f"v{pin} {pin}_source 0 {{{levels[pin]}*vdd}}")
        lines.append(f"r{pin} {pin}_source {pin} {make_bench.SOURCE_OHMS}")
    latches = ["en_latched", "we_latched"] + [f"addr_latched_{i}" for i in range(7)]
    lines.append(".ic " + " ".join(f"v(xcontrol.{name})=0" for name in latches))

    stop = make_bench.FIRST_EDGE + 3.5e-9
    nets = ["clk", "pre_b", f"rsel_b{ADDRESS & 7}", f"wl{ROW}_{COLUMN}", f"wl{ROW}_{COLUMN - 1}", "sae", "wl_en"]
    lines += [".control", f"tran 20p {make_bench.seconds(stop)}",
              "wrdata timing.txt " + " ".join(f"v({net})" for net in nets), ".endc", ".end"]
    return "\n".join(lines) + "\n", ["clk", "pre_b", "rsel_b", "wordline", "wordline_near", "sae", "wl_en"]


def timing_block(ctx, fitted, wires, blocks):
    folder = ctx["folder"]
    (folder / "kit_cells.spice").write_text(kit_cells(controller_cells()))
    text, names = timing_deck(ctx, fitted, wires, blocks)
    spice(folder, "timing", text)
    waves = wave_table(folder / "timing.txt", names)
    return waves


# sense amplifier: input capacitance before sae, noise and regeneration at its decision point

def sense_deck(ctx, common_mode, decision_level):
    """Input capacitance of a read line with the precharge off and sae low; then noise at the decision point.

    The decision point is held as an operating point: sae is set, by a sweep, where the input pair has
    taken dl down to decision_level, the latch nmos's threshold below vdd, so that the pair is in
    saturation and the latch about to regenerate. The tail then carries less than in a read, so the
    pair's gm is lower and the noise comes out high rather than low. KLU stays out: it breaks .noise."""
    vdd = ctx["vdd"]
    lines = ["sense amplifier: input capacitance and noise at the decision point",
             f".include {ctx['header']}", f".include {ctx['netlist']}",
             "vdd vdd 0 {vdd}", "vpre pre_b 0 {vdd}", "vsae sae 0 0",
             f"vcm cm 0 {common_mode:.4g}", "vin rbl cm dc 0 ac 1", "vref rblb cm 0",
             "xsa rbl rblb sae pre_b dout vdd 0 sense_amp", "cdout dout 0 20f",
             ".control",
             "ac lin 1 100meg 100meg",
             "let input_ff = -1e15 * imag(i(vin)) / (2 * 3.14159265 * 100e6)",
             "print input_ff",
             f"dc vsae 0 {vdd:.4g} 0.005",
             f"meas dc decision_sae find v(sae) when v(xsa.dl)={decision_level:.4g} fall=1",
             "alter vsae dc = $&decision_sae",
             "op",
             "let balance_mv = 1000 * (v(xsa.ol) - v(xsa.or))",
             "print balance_mv",
             f"noise v(xsa.ol, xsa.or) vin dec 20 1e6 1e11",
             "print inoise_total",
             "setplot noise1",
             "wrdata noise.txt inoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def regeneration_deck(ctx, common_mode):
    """sae rises with a 1 mV split on the inputs; the latch's imbalance grows as exp(t / tau).

    At sf and -40 C tau is near 0.5 ns, so 1 mV needs about 2 ns to reach a fifth of vdd and the
    transient runs for 4 ns."""
    vdd = ctx["vdd"]
    lines = ["sense amplifier: regeneration time constant",
             f".include {ctx['header']}", f".include {ctx['netlist']}",
             "vdd vdd 0 {vdd}", "vpre pre_b 0 {vdd}", "vsae sae 0 pwl(0 0 0.1n 0 0.15n {vdd})",
             f"vl rbl 0 {common_mode + 0.0005:.6g}", f"vr rblb 0 {common_mode - 0.0005:.6g}",
             "xsa rbl rblb sae pre_b dout vdd 0 sense_amp", "cdout dout 0 20f",
             ".ic v(xsa.q)=0 v(xsa.qb)={vdd}",
             ".control", "tran 1p 4n",
             "let gap = abs(v(xsa.ol) - v(xsa.or))",
             f"meas tran early when gap={0.02 * vdd:.4g} rise=1",
             f"meas tran late when gap={0.2 * vdd:.4g} rise=1",
             "meas tran start when v(sae)=" + f"{vdd / 2:.4g}" + " rise=1",
             "let tau_ps = 1e12 * (late - early) / ln(10)",
             "let decide_ps = 1e12 * (late - start)",
             "print tau_ps decide_ps", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sense_block(ctx, common_mode, decision_level):
    out = spice(ctx["folder"], "sense", sense_deck(ctx, common_mode, decision_level))
    found = figures(out, ["input_ff", "decision_sae", "balance_mv", "inoise_total"], "sense")
    regen = figures(spice(ctx["folder"], "regeneration", regeneration_deck(ctx, common_mode)),
                    ["tau_ps", "decide_ps"], "regeneration")
    try:
        data = np.loadtxt(ctx["folder"] / "noise.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"noise.txt: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError("noise.txt: no input-referred spectrum")
    return found | regen | {"spectrum": data}


def integrated_noise(spectrum, high, low=1e6):
    """Input-referred noise, V rms, from a density in V/sqrt(Hz) between low and high."""
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    if high <= low or high > frequency[-1] or low < frequency[0]:
        raise BenchError(f"the noise band {low:.3g} to {high:.3g} Hz is outside the analysis")
    grid = np.geomspace(low, high, 400)
    power = np.interp(np.log(grid), np.log(frequency), density**2)
    return float(math.sqrt(np.trapezoid(power, grid)))


# offset: the sign-off's own deck on the extracted column, the first seeds of the sign-off's

def offset_deck(ctx, seed, template=OFFSET_DECK):
    """benches/column_offset.sp as signoff runs it: models and supply from the seeded header, the cells
    from the netlist in place of the deck's own copies, and the extraction's flat names for the
    sense amplifier's inner nets."""
    text = template.read_text()
    title, _, body = text.partition("\n")
    own = re.compile(r"(?m)^\.include \$ROOT/spice/(column_mux|column|sense_amp)\.spice\n")
    if not own.search(body) or "xcol.xsense." not in body or ".control" not in body:
        raise BenchError(f"{template.name}: not the offset deck this bench reads")
    body = own.sub("", body).replace("$ROOT", str(ROOT)).replace("xcol.xsense.", "xcol.xsense_")
    return "\n".join([title, f".include header_seed{seed}.spice", f".include {ctx['netlist']}", body])


def common_mode_drop(template=OFFSET_DECK):
    """The read lines' distance under vdd at sae, as the offset deck sets it."""
    found = re.findall(r"(?m)^\.param vcm_drop=([-+\d.eE]+)\s*$", template.read_text())
    if len(found) != 1:
        raise BenchError(f"{template.name}: no single vcm_drop")
    return float(found[0])


def offsets(ctx, samples=OFFSET_SAMPLES):
    folder = init(ctx["folder"] / "offset")
    header = ctx["header"].read_text()
    if "MC_MM_SWITCH=0" not in header or not re.search(r"(?m)^\.option seed=\d+", header):
        raise BenchError(f"{ctx['header'].name}: no mismatch switch or seed to set")
    found = []
    for seed in range(1, samples + 1):
        text = header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
        (folder / f"header_seed{seed}.spice").write_text(re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text))
        found.append(figures(spice(folder, f"seed{seed}", offset_deck(ctx, seed)), ["offset_mv"], f"offset seed {seed}")
                     ["offset_mv"] * 1e-3)
    return found


# transistor split: the whole circuit with the extracted column

# bit 7 alone is read from the drawn column; the other bits' measures are left out, so that a fault in
# their schematic sense amplifiers cannot void the run
KEPT = re.compile(r"(?i)^\.meas tran (access_c\d+_7|rbl_c\d+|rblb_c\d+|split_c\d+|"
                  r"wl_far_s|wl_far_ns|wl_far_fall_s|wl_far_fall_ns|rsel_off_s|rsel_off_ns|sae_s|sae_ns) ")


def transistor_deck(ctx):
    """The bench generator's deck for CYCLES on the committed whole circuit, run only until the last read
    has set dout, with the measures of the reads alone."""
    cells = {(row, COLUMN): 0 for row in range(16)}
    make_bench.word_initial(cells, ADDRESS, 0x00)
    make_bench.word_initial(cells, NEIGHBOUR_ADDRESS, 0x00)
    make_bench.word_initial(cells, ONE_ADDRESS, 0xFF)
    make_bench.word_initial(cells, ONE_NEIGHBOUR_ADDRESS, 0xFF)
    text = make_bench.deck("model bench: column 63 read as 0 in its far cell and as 1 in row 11", CYCLES, make_bench.MACRO_ROWS,
                           cells, dout_initial=0xFF)
    whole = (ROOT / "spice" / "sram128x8.spice").read_text().replace("$ROOT", str(ROOT))
    (ctx["folder"] / "sram128x8.spice").write_text(whole)
    include = ".include $ROOT/spice/sram128x8.spice"
    run = re.search(r"(?m)^\.tran (\S+) (\S+)$", text)
    if include not in text or not run:
        raise BenchError("the bench generator no longer includes spice/sram128x8.spice or has no .tran")
    stop = make_bench.edge(len(CYCLES) - 1) + 0.45 * make_bench.PERIOD
    kept = [line for line in text.split("\n") if not line.startswith(".meas") or KEPT.match(line)]
    kept[kept.index(".end"):kept.index(".end")] = split_measures(text)
    text = "\n".join(kept).replace(run[0], f".tran {run[1]} {make_bench.seconds(stop)}")
    text = re.sub(r"to=(\S+)", lambda m: f"to={make_bench.seconds(stop)}" if float(m[1].rstrip("n")) * 1e-9 > stop else m[0], text)
    return text.replace(include, "\n".join([f".include {ctx['header']}", f".include {ctx['netlist']}",
                                            ".include kit_cells.spice", ".include sram128x8.spice"]))


def split_measures(text):
    """The generator measures the split only in reads of the far cells; the read of ONE_ADDRESS gets the
    same three measures here, the read line of bit 7 minus its twin at sae's rise."""
    cycle = CYCLES.index(("read", ONE_ADDRESS, 0))
    if re.search(rf"(?m)^\.meas tran split_c{cycle} ", text):
        return []
    start = make_bench.edge(cycle)
    window = f"from={make_bench.seconds(start)} to={make_bench.seconds(start + make_bench.PERIOD - 0.2e-9)}"
    top = make_bench.BITS - 1
    return [f".meas tran rbl_c{cycle} find v(xsram.rbl{top}) when v(xsram.sae)='vdd/2' rise=1 {window}",
            f".meas tran rblb_c{cycle} find v(xsram.rblb{top}) when v(xsram.sae)='vdd/2' rise=1 {window}",
            f".meas tran split_c{cycle} param='rbl_c{cycle}-rblb_c{cycle}'"]


def transistor_split(ctx):
    out = spice(ctx["folder"], "transistor", transistor_deck(ctx), timeout=1800)
    names = ([f"split_c{cycle}" for cycle in READS.values()] + [f"access_c{cycle}_7" for cycle in READS.values()]
             + ["wl_far_ns", "wl_far_fall_ns", "rsel_off_ns", "sae_ns"])
    found = figures(out, names, "transistor")
    found["access_ns"] = 1e9 * max(found[f"access_c{cycle}_7"] for cycle in READS.values())
    return found


def neighbour_rows(whole):
    """Cells on the neighbour's blb in the whole circuit: the lumped rows and those held as transistors."""
    held = len(re.findall(rf"(?m)^xcell\d+_{COLUMN - 1} ", whole))
    if not held:
        raise BenchError(f"the whole circuit holds no cell of column {COLUMN - 1}")
    return make_sram.ROWS - 1 + held


# the model

def model_split(ctx, fitted, wires, blocks, waves, sense_input):
    column = netlist.read(ctx["netlist"], "column")
    capacitors = netlist.capacitors(ctx["netlist"], "column")
    vdd = ctx["vdd"]
    edge = waves["clk"].crossing(vdd / 2, rising=True, after=make_bench.FIRST_EDGE - 1e-9)
    sae = waves["sae"].crossing(vdd / 2, rising=True, after=edge)
    results = {}
    for bit, falling, pulls in ((0, "bl", False), (1, "blb", True)):
        path, loads = read.column_path(column, capacitors, fitted, blocks, wires, sense_input, vdd, falling, pulls,
                                       neighbour_rows=neighbour_rows((ROOT / "spice" / "sram128x8.spice").read_text()))
        high, low = ("rblb", "rbl") if falling == "bl" else ("rbl", "rblb")
        results[bit] = read.split(path, {"pre_b": waves["pre_b"], "sae": waves["sae"], "rsel_b": waves["rsel_b"],
                                         "wordline": waves["wordline"]}, vdd, edge - 0.3e-9, sae, high, low)
        results[f"loads{bit}"] = loads
    return results, edge, sae


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's split and read-failure probability against the transistors")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="offset seeds")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        ctx = settings()
        vdd = ctx["vdd"]
        fitted = fits(ctx)
        wires = netlist.parameters(ROOT / "spice" / "wire_loads.spice")
        blocks = {name: netlist.read(ctx["netlist"], name)
                  for name in ("bitcell", "precharge", "column_mux", "sense_amp", "write_driver")}
        waves = timing_block(ctx, fitted, wires, blocks)
        latch = next((d for d in blocks["sense_amp"].devices if d.name.lower() == "xlnl"), None)
        if latch is None:
            raise BenchError("sense_amp has no latch nmos xlnl")
        latch_vt = read.fitted_device(fitted, latch.kind, latch.width, latch.length)["vt"]
        sense = sense_block(ctx, vdd - common_mode_drop(), vdd - latch_vt)
        splits, edge, sae = model_split(ctx, fitted, wires, blocks, waves, sense["input_ff"] * 1e-15)
        offset = offsets(ctx, args.samples)
        bandwidth = 1 / (4 * sense["tau_ps"] * 1e-12)
        noise = integrated_noise(sense["spectrum"], bandwidth)
        mean, sigma = statistics.fmean(offset), statistics.stdev(offset)
        model_mv = 1e3 * min(splits[0], splits[1])
        wordline = waves["wordline"]
        rise = wordline.crossing(vdd / 2, True, edge) - edge
        fall = wordline.crossing(vdd / 2, False, edge + rise) - edge
        close = waves["rsel_b"].crossing(vdd / 2, True, edge + rise) - edge
        access, driver, _, _, _ = sizing.cell_ratios(blocks["bitcell"])
        access_params = read.fitted_device(fitted, "nfet", access.width, access.length)
        driver_params = read.fitted_device(fitted, "nfet", driver.width, driver.length)
        i_cell = read.cell_current(access_params, driver_params, vdd, vdd, vdd)
        cell_sigma = read.cell_current_sigma(access_params, driver_params, sizing.sigma_vt("nfet", access.width, access.length),
                                             sizing.sigma_vt("nfet", driver.width, driver.length), vdd)
        split_sigmas = {bit: read.cell_split_sigma(splits[bit], cell_sigma) for bit in (0, 1)}
        fail = read.read_fail_log10({0: splits[0], 1: splits[1]}, split_sigmas, mean, sigma, noise)
        worst = 0 if splits[0] <= splits[1] else 1
        loads = splits[f"loads{worst}"]
        c_path = loads.bitline + loads.read_line
        printed = {"split_mv": model_mv, "split_read0_mv": 1e3 * splits[0], "split_read1_mv": 1e3 * splits[1],
                   "split_equation5_mv": 1e3 * read.split_equation5(i_cell, fall - rise, c_path),
                   "read_fail_per_access": 10**fail, "read_fail_log10": fail,
                   "cell_current_sigma_pct": 100 * cell_sigma, "split_sigma_read0_mv": 1e3 * split_sigmas[0],
                   "split_sigma_read1_mv": 1e3 * split_sigmas[1], "offset_sigma_mv": 1e3 * sigma, "offset_mean_mv": 1e3 * mean, "offset_samples": len(offset),
                   "noise_mv": 1e3 * noise, "noise_band_ghz": bandwidth * 1e-9, "regeneration_ps": sense["tau_ps"],
                   "cell_current_ua": 1e6 * i_cell, "bitline_ff": 1e15 * loads.bitline,
                   "bitline_cells_ff": 1e15 * loads.bitline_cells, "bitline_wire_ff": 1e15 * loads.bitline_wire,
                   "bitline_periphery_ff": 1e15 * loads.bitline_periphery, "read_line_ff": 1e15 * loads.read_line,
                   "sense_input_ff": sense["input_ff"], "wordline_rise_ns": 1e9 * rise, "wordline_fall_ns": 1e9 * fall,
                   "window_ns": 1e9 * (fall - rise), "legs_closed_ns": 1e9 * close, "sae_ns": 1e9 * (sae - edge)}
        if ctx["nominal"]:
            transistor = transistor_split(ctx)
            measured = min(transistor[f"split_c{cycle}"] for cycle in READS.values()) * 1e3
            if measured <= 0:
                raise BenchError(f"transistor: the split {measured:.3g} mV is not a read")
            printed |= {"transistor_split_mv": measured,
                        "transistor_split_read0_mv": 1e3 * transistor[f"split_c{READS[0]}"],
                        "transistor_split_read1_mv": 1e3 * transistor[f"split_c{READS[1]}"],
                        "split_error_pct": abs(model_mv - measured) / measured * 100,
                        "transistor_wordline_rise_ns": transistor["wl_far_ns"],
                        "transistor_wordline_fall_ns": transistor["wl_far_fall_ns"],
                        "transistor_legs_closed_ns": transistor["rsel_off_ns"], "transistor_sae_ns": transistor["sae_ns"],
                        "transistor_access_ns": transistor["access_ns"]}
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"* {time.monotonic() - started:.0f} s at {ctx['corner']}, {vdd:g} V", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
