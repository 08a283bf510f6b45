import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from model import netlist
from model.corners import ROOT, corner, model_lines

class SweepError(RuntimeError):
    pass


def design_devices(folder=ROOT / "spice"):
    """Every distinct MOSFET size in the hand-written blocks, as (type, w, l)."""
    paths = [path for path in sorted(Path(folder).glob("*.spice"))
             if path.name not in ("sram128x8.spice", "controller.spice", "wire_loads.spice")]
    try:
        return netlist.device_sizes(paths)
    except netlist.NetlistError as error:
        raise SweepError(str(error)) from error


def name(device):
    kind, width, length = device
    return f"{kind}_{width:g}_{length:g}".replace(".", "p")


def deck(devices, corner_name, step=0.01, header=None, vdd=None):
    """The sweep deck; a signoff header, which sets the models, temperature and vdd, can stand in for the kit's library lines."""
    vdd = vdd or corner(corner_name)["vdd"]
    models = [f".include {header}"] if header else model_lines(corner_name)
    lines = [f"alpha-power sweep at {corner_name}", *models]
    lines += [f"vdd vdd 0 {vdd}", f"vgn gn 0 {vdd}", f"vdn dn 0 {vdd}", f"vgp gp 0 0", f"vdp dp 0 0"]
    for index, device in enumerate(devices):
        kind, width, length = device
        junction = f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
        if kind == "nfet":
            lines += [f"vi{index} dn d{index} 0", f"x{index} d{index} gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} {junction}"]
        else:
            lines += [f"vi{index} d{index} dp 0", f"x{index} d{index} gp vdd vdd sky130_fd_pr__pfet_01v8 w={width} l={length} {junction}"]
    currents = " ".join(f"i(vi{index})" for index in range(len(devices)))
    caps = " ".join(f"@m.x{index}.msky130_fd_pr__{kind}_01v8[{quantity}]"
                    for index, (kind, _, _) in enumerate(devices) for quantity in ("cgg", "capbd", "cgdo"))
    lines += [".control", "op", f"print {caps} > caps.txt",
              f"dc vgn 0 {vdd} {step}", f"wrdata ngate.txt {currents}",
              f"dc vdn 0 {vdd} {step}", f"wrdata ndrain.txt {currents}",
              f"dc vgp {vdd} 0 -{step}", f"wrdata pgate.txt {currents}",
              f"dc vdp {vdd} 0 -{step}", f"wrdata pdrain.txt {currents}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _table(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SweepError(f"{path.name}: {data.shape[1]} columns where {2 * count} were expected")
    return data[:, 0], data[:, 1::2]


def run(devices, corner_name, folder=None, header=None, vdd=None):
    """Sweep every device at one corner; currents are returned as positive magnitudes."""
    vdd = vdd or corner(corner_name)["vdd"]
    work = Path(folder or tempfile.mkdtemp(prefix="fit-"))
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(devices, corner_name, header=header, vdd=vdd))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise SweepError(f"ngspice failed at {corner_name}; see {work / 'sweep.log'}")
    count = len(devices)
    vgn, ngate = _table(work / "ngate.txt", count)
    vdn, ndrain = _table(work / "ndrain.txt", count)
    vgp, pgate = _table(work / "pgate.txt", count)
    vdp, pdrain = _table(work / "pdrain.txt", count)
    caps = [float(value) for value in re.findall(r"=\s*([-\d.eE+]+)", (work / "caps.txt").read_text())]
    if len(caps) != 3 * count:
        raise SweepError(f"caps.txt: {len(caps)} values where {3 * count} were expected")
    result = {}
    for index, device in enumerate(devices):
        cgg, capbd, cgdo = caps[3 * index: 3 * index + 3]
        if device[0] == "nfet":
            gate = (vgn, np.abs(ngate[:, index]))
            drain = (vdn, np.abs(ndrain[:, index]))
        else:
            gate = (vdd - vgp, np.abs(pgate[:, index]))
            drain = (vdd - vdp, np.abs(pdrain[:, index]))
        result[device] = {"gate": gate, "drain": drain, "cgate": abs(cgg), "cdrain": abs(capbd) + abs(cgdo)}
    return result
