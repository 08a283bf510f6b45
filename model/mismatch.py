import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from model import netlist, sizing
from model.corners import ROOT, CornerError, corner, model_lines

SAMPLES = 40
SEED = 1
TABLE = ROOT / "doc" / "mismatch.md"

# the matched devices, as (block, instance)
MATCHED = [("bitcell", "xpgl"), ("bitcell", "xpdl"), ("bitcell", "xpul"),
           ("sense_amp", "xinl"), ("sense_amp", "xlnl"), ("sense_amp", "xlpl")]


class MismatchError(RuntimeError):
    pass


def matched_devices():
    found = []
    for block, name in MATCHED:
        subcircuit = netlist.read(ROOT / "spice" / f"{block}.spice")
        device = next((d for d in subcircuit.devices if d.name.lower() == name), None)
        if device is None:
            raise MismatchError(f"{block} has no device {name}")
        found.append((block, device))
    return found


def deck(devices, corner_name, samples=SAMPLES, seed=SEED):
    vdd = corner(corner_name)["vdd"]
    lines = [f"device mismatch at {corner_name}", *model_lines(corner_name, mismatch=True), f".option seed={seed}",
             f"vdd vdd 0 {vdd}", f"vgn gn 0 {vdd}", "vdn dn 0 0.05", f"vdp dp 0 {vdd - 0.05:.3f}", "vgp gp 0 0"]
    probes = []
    for index, (_, device) in enumerate(devices):
        sizes = f"w={device.width} l={device.length} ad={device.width * 0.29:.4g} as={device.width * 0.29:.4g} " \
                f"pd={2 * (device.width + 0.29):.4g} ps={2 * (device.width + 0.29):.4g}"
        for sample in range(samples):
            name = f"x{index}_{sample}"
            if device.kind == "nfet":
                lines.append(f"{name} dn gn 0 0 sky130_fd_pr__nfet_01v8 {sizes}")
            else:
                lines.append(f"{name} dp gp vdd vdd sky130_fd_pr__pfet_01v8 {sizes}")
            probes.append(f"@m.{name}.msky130_fd_pr__{device.kind}_01v8[vth]")
    lines += [".control", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(text, devices, samples=SAMPLES):
    """The threshold of every copy, from the printed operating point, in device order."""
    values = {}
    for name, number in re.findall(r"@m\.(x\d+_\d+)\.\S+\[vth\]\s*=\s*([-+\d.eE]+)", text):
        values[name] = float(number)
    table = []
    for index in range(len(devices)):
        row = [values.get(f"x{index}_{sample}") for sample in range(samples)]
        if any(value is None for value in row):
            raise MismatchError(f"device {index}: {row.count(None)} of {samples} thresholds missing from the run")
        table.append(np.array(row))
    return table


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MismatchError("a sigma needs at least three finite values")
    return float(np.std(values, ddof=1))


def run(corner_name, folder=None):
    devices = matched_devices()
    work = Path(folder or tempfile.mkdtemp(prefix="mismatch-"))
    work.mkdir(parents=True, exist_ok=True)
    (work / "mismatch.sp").write_text(deck(devices, corner_name))
    done = subprocess.run(["ngspice", "-b", "mismatch.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "mismatch.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MismatchError(f"ngspice failed; see {work / 'mismatch.log'}")
    table = thresholds(done.stdout, devices)
    rows = []
    for (block, device), values in zip(devices, table):
        rows.append((block, device, sample_sigma(values), sizing.sigma_vt(device.kind, device.width, device.length)))
    return rows


def report(rows, corner_name):
    lines = ["# Device mismatch", "",
             f"Written by `make mismatch` (model/mismatch.py): {SAMPLES} copies of each matched device, seed {SEED}, at corner {corner_name},",
             "each copy drawing its own mismatch. Sigma Vt is the sample deviation of the operating-point threshold at |Vds| = 50 mV,",
             "beside the kit formula that `make size` uses. Both are from the schematic and the model, not from a layout.", "",
             "| block | device | W/L (um) | sigma Vt, 40 copies (mV) | kit formula (mV) |", "|---|---|---|---:|---:|"]
    for block, device, measured, formula in rows:
        lines.append(f"| {block} | {device.name} ({device.kind}) | {device.width:g}/{device.length:g} | {1e3 * measured:.1f} | {1e3 * formula:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="sigma Vt of the matched devices against the kit formula")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work")
    parser.add_argument("--output", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        rows = run(args.corner, args.work)
    except (CornerError, MismatchError, netlist.NetlistError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    text = report(rows, args.corner)
    Path(args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
