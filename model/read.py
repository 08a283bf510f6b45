import math
from dataclasses import dataclass, field

import numpy as np

from model import sizing

STEP = 0.5e-12


class ModelError(ValueError):
    pass


def _number(name, value, positive=True):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name} must be a {'positive ' if positive else ''}number, not {value!r}")
    return float(value)


def drain_current(params, vgs, vds, vdd):
    """The alpha-power law of model/alpha_power.py for one device, scalar and fast: Id,sat above Vd,sat,
    (2 - v) v Id,sat below it (v = Vds / Vd,sat), nothing below threshold or without Vds.

    The fits take Id,sat at Vds = vdd. Where a device has a slope "clm" (per volt of Vds, from its drain
    sweep), its saturation current falls by that share for each volt its Vds stands under vdd. Below the
    knee the same fall is taken in proportion to Vds, so that the law stays continuous and keeps the
    fitted slope at Vds = 0."""
    overdrive = vgs - params["vt"]
    if overdrive <= 0 or vds <= 0:
        return 0.0
    saturated = params["drive"] * overdrive ** params["alpha"]
    knee = params["vd0"] * (overdrive / (vdd - params["vt"])) ** (params["alpha"] / 2)
    slope = params.get("clm", 0.0)
    if vds >= knee:
        return saturated * (1 - slope * (vdd - vds))
    ratio = vds / knee
    return saturated * (1 - slope * (vdd - knee) * ratio) * (2 - ratio) * ratio


def channel_length_modulation(vds, ids, vdd, top=0.3):
    """Slope of the drain sweep at Vgs = vdd over its top share of Vds, as a share of the current at vdd per volt."""
    vds, ids = np.asarray(vds, dtype=float), np.asarray(ids, dtype=float)
    use = vds >= (1 - top) * vdd
    if use.sum() < 4 or not np.all(np.isfinite(ids[use])) or ids[use][-1] <= 0:
        raise ModelError("the drain sweep has too few points near vdd")
    slope = np.polyfit(vds[use], ids[use], 1)[0]
    return float(slope / np.interp(vdd, vds, ids))


def pass_current(params, gate, first, second, vdd):
    """Current from first to second through a PMOS pass device; its source is whichever side is higher.

    Near Vds = 0 the alpha-power law's linear region, fitted across the whole sweep, runs about a fifth
    under the device, so a pass device conducts by the square law on the fit's linear-region
    transconductance k there, up to its saturation current."""
    high, low = (first, second) if first >= second else (second, first)
    overdrive = high - gate - params["vt"]
    if overdrive <= 0:
        return 0.0
    vds = high - low
    saturated = drain_current(params, high - gate, vdd, vdd)
    current = min(params["k"] * (overdrive - vds / 2) * vds, saturated) if vds < overdrive else saturated
    return current if first >= second else -current


def cell_current(access, driver, wordline, bitline, vdd, iterations=40):
    """Read current of a cell: the access device, gate on the wordline and drain on the bitline, against the
    driver, gate at vdd, in series through the 0 node. The 0 node is where the two currents balance, which
    is equation (9) without assuming either region."""
    top = min(wordline, bitline)
    if top <= 0 or drain_current(access, wordline, bitline, vdd) <= 0:
        return 0.0
    low, high = 0.0, top
    for _ in range(iterations):
        node = 0.5 * (low + high)
        if drain_current(access, wordline - node, bitline - node, vdd) > drain_current(driver, vdd, node, vdd):
            low = node
        else:
            high = node
    return drain_current(driver, vdd, 0.5 * (low + high), vdd)


def bit_line_load(cells, c_cell_drain, c_wire, c_periphery):
    """Equation (4), with the cells counted by rows and the periphery on the line."""
    return sizing.bit_line_load(cells, c_cell_drain, c_wire, c_periphery)


def split_equation5(i_cell, window, c_path):
    """Equation (5) turned round: the split a constant cell current leaves on the read path after window."""
    return sizing.split_at(_number("cell current", i_cell), _number("window", window), _number("read path", c_path))


@dataclass
class Waveform:
    times: np.ndarray
    volts: np.ndarray

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.volts = np.asarray(self.volts, dtype=float)
        if self.times.ndim != 1 or self.times.shape != self.volts.shape or self.times.size < 2:
            raise ModelError("a waveform needs matching time and voltage columns of two points or more")
        if not (np.all(np.isfinite(self.times)) and np.all(np.isfinite(self.volts))):
            raise ModelError("a waveform holds values that are not numbers")
        if np.any(np.diff(self.times) <= 0):
            raise ModelError("a waveform's time does not rise")

    def at(self, times):
        return np.interp(times, self.times, self.volts)

    def crossing(self, level, rising=True, after=-math.inf):
        """First time after 'after' that the waveform crosses level in the given direction."""
        above = self.volts >= level
        edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
        edges = edges[self.times[edges + 1] > after]
        if edges.size == 0:
            raise ModelError(f"the waveform never {'rises' if rising else 'falls'} through {level:.3g} V")
        i = edges[0]
        t0, t1, v0, v1 = self.times[i], self.times[i + 1], self.volts[i], self.volts[i + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Path:
    """Nodes of the read path: their capacitance matrix (each node's total on the diagonal, couplings
    between nodes off it, negative), couplings to moving nets, pass devices and pulling cells."""
    names: list
    capacitance: np.ndarray
    aggressors: list = field(default_factory=list)
    passes: list = field(default_factory=list)
    cells: list = field(default_factory=list)

    def index(self, name):
        if name not in self.names:
            raise ModelError(f"the read path has no node {name}")
        return self.names.index(name)


def settle(path, waveforms, vdd, start, stop, step=STEP):
    """Equation (5) in its differential form, C dV/dt = I, stepped from start to stop with every node at vdd.

    aggressors: (node, farads, net) inject C dV/dt of a net's waveform; passes: (params, gate net, node,
    node index or a fixed voltage as a float) conduct by the alpha-power law; cells: (access, driver,
    wordline net, node) pull their node by cell_current."""
    if not stop > start:
        raise ModelError(f"the read ends at {stop:.4g} s, before it starts at {start:.4g} s")
    for net in {a[2] for a in path.aggressors} | {p[1] for p in path.passes} | {c[2] for c in path.cells}:
        if net not in waveforms:
            raise ModelError(f"no waveform for {net}")
    inverse = np.linalg.inv(path.capacitance)
    times = np.arange(start, stop + step / 2, step)
    sampled = {net: waveforms[net].at(times) for net in waveforms}
    slopes = {net: np.gradient(volts, step) for net, volts in sampled.items()}
    volts = np.full(len(path.names), float(vdd))
    history = np.empty((len(times), len(path.names)))
    for k in range(len(times)):
        history[k] = volts
        currents = np.zeros(len(path.names))
        for node, farads, net in path.aggressors:
            currents[node] += farads * slopes[net][k]
        for params, gate, first, second in path.passes:
            a = volts[first]
            b = volts[second] if isinstance(second, int) else float(second)
            flow = pass_current(params, sampled[gate][k], a, b, vdd)
            currents[first] -= flow
            if isinstance(second, int):
                currents[second] += flow
        for access, driver, wordline, node in path.cells:
            currents[node] -= cell_current(access, driver, sampled[wordline][k], volts[node], vdd)
        volts = volts + step * (inverse @ currents)
    return times, history


def split(path, waveforms, vdd, start, stop, high, low):
    """Split between two nodes at stop, high minus low."""
    _, history = settle(path, waveforms, vdd, start, stop)
    return float(history[-1, path.index(high)] - history[-1, path.index(low)])


def read_fail_log10(splits, split_sigmas, offset_mean, offset_sigma, noise_sigma):
    """Worse of the two reads, as the base-10 logarithm of its probability: the read cell's split, with its
    own spread, against the sense amplifier's offset, with its mean, and its noise. The logarithm stays
    finite where the probability itself is under the smallest double.

    splits maps the bit read to its nominal split and split_sigmas to the split's sigma from the read
    cell's own mismatch (cell_split_sigma). A positive offset favours the read of 0, since the bl side
    must then lead by that much to win. noise_sigma is an estimate: the input-referred noise of .noise
    at the sense amplifier's decision point, integrated over a band set by its regeneration time, which
    a dynamic comparator has only approximately.

    A read counts as failed only where the latch resolves the wrong way. A read with too little margin
    also fails if the latch is still undecided when sae falls, and that case is not in the figure."""
    from scipy.stats import norm

    for name, value in (("offset sigma", offset_sigma), ("noise sigma", noise_sigma)):
        _number(name, value, positive=False)
        if value < 0:
            raise ModelError(f"{name} must not be negative, not {value!r}")
    _number("offset mean", offset_mean, positive=False)
    for name, table in (("split", splits), ("split sigma", split_sigmas)):
        if not isinstance(table, dict) or set(table) != {0, 1}:
            raise ModelError(f"a {name} for each of the reads of 0 and 1 is needed, not {table!r}")
    margins = {1: _number("split of 1", splits[1], positive=False) - offset_mean,
               0: _number("split of 0", splits[0], positive=False) + offset_mean}
    worst = -math.inf
    for bit, margin in margins.items():
        spread = _number(f"split sigma of {bit}", split_sigmas[bit], positive=False)
        if spread < 0:
            raise ModelError(f"split sigma of {bit} must not be negative, not {spread!r}")
        total = math.sqrt(offset_sigma**2 + noise_sigma**2 + spread**2)
        if total == 0:
            raise ModelError("offset, noise and split sigma are all zero")
        worst = max(worst, float(norm.logsf(margin / total)))
    return worst / math.log(10)


def read_fail_probability(splits, split_sigmas, offset_mean, offset_sigma, noise_sigma):
    return 10 ** read_fail_log10(splits, split_sigmas, offset_mean, offset_sigma, noise_sigma)


def cell_current_sigma(access, driver, sigma_access, sigma_driver, vdd, step=1e-3):
    """Relative sigma of the read current of one cell from the threshold mismatch of its access and
    driver devices, each taken alone and added in quadrature. Sensitivities are central differences
    of cell_current at the start of the read (wordline and bitline at vdd)."""
    for name, value in (("access sigma", sigma_access), ("driver sigma", sigma_driver)):
        _number(name, value, positive=False)
        if value < 0:
            raise ModelError(f"{name} must not be negative, not {value!r}")
    nominal = cell_current(access, driver, vdd, vdd, vdd)
    if nominal <= 0:
        raise ModelError("the cell conducts no read current")
    total = 0.0
    for which, sigma in ((0, sigma_access), (1, sigma_driver)):
        currents = []
        for shift in (step, -step):
            devices = [dict(access), dict(driver)]
            devices[which]["vt"] += shift
            currents.append(cell_current(devices[0], devices[1], vdd, vdd, vdd))
        total += ((currents[0] - currents[1]) / (2 * step) * sigma / nominal) ** 2
    return math.sqrt(total)


def cell_split_sigma(split_value, relative_sigma):
    """Sigma of a split that a cell leaves, which equation (5) makes proportional to its current."""
    _number("split", split_value, positive=False)
    _number("relative sigma", relative_sigma, positive=False)
    if relative_sigma < 0:
        raise ModelError(f"relative sigma must not be negative, not {relative_sigma!r}")
    return abs(split_value) * relative_sigma


def fitted_device(fitted, kind, width, length):
    """The fitted device of that kind and length nearest in width, scaled to width."""
    same = [params for params in fitted.values()
            if params.get("type") == kind and abs(params.get("l", 0) - length) < 1e-6]
    if not same:
        raise ModelError(f"no fitted {kind} of length {length:g}")
    nearest = min(same, key=lambda params: abs(math.log(params["w"] / width)))
    return sizing.scaled(nearest, width)


NODES = ("bl", "blb", "rbl", "rblb", "neighbour")
MOVING = {"pre_b": "pre_b", "sae": "sae", "rsel_b": "rsel_b"}


def _sense_device(device):
    nets = (device.drain, device.gate, device.source)
    return (any(net.startswith("xsense_") for net in nets) or device.gate in ("rbl", "rblb")
            or (device.gate == "pre_b" and ({device.drain, device.source} & {"rbl", "rblb"})))


@dataclass
class Loads:
    """Capacitances of the read path at one corner, for the printout."""
    bitline: float
    bitline_cells: float
    bitline_wire: float
    bitline_periphery: float
    read_line: float
    neighbour: float
    coupling: float


def column_path(column, capacitors, fitted, blocks, wires, sense_input, vdd, falling, neighbour_pulls, row=15,
                idle_legs=7, neighbour_rows=16):
    """The read path of the drawn column as extracted, in the whole circuit.

    column: its devices (netlist.read), capacitors: its extracted capacitors, blocks: the schematic
    bitcell, precharge and column_mux, wires: wire_loads.spice, sense_input: the sense amplifier's input
    capacitance with its precharge off, measured. falling: "bl" or "blb", the bitline the cell pulls.
    The neighbour is blb of column 62, beside bl, lumped as the whole circuit has it, and pulled by its
    own cell of the row where neighbour_pulls."""
    if falling not in ("bl", "blb"):
        raise ModelError(f"the falling bitline is bl or blb, not {falling!r}")
    _number("sense amplifier input", sense_input)
    names = list(NODES)
    index = {name: i for i, name in enumerate(names)}
    c = np.zeros((len(names), len(names)))
    aggressors, passes, cells = [], [], []
    moving = dict(MOVING, **{f"wl{row}": "wordline"})

    wire = {name: 0.0 for name in names}
    devices = {name: 0.0 for name in names}
    cells_on = {name: 0.0 for name in names}

    def couple(first, second, farads, tally=wire):
        for net in {first, second} & set(tally):
            tally[net] += farads
        if first in index and second in index:
            i, j = index[first], index[second]
            if i != j:
                c[i, i] += farads
                c[j, j] += farads
                c[i, j] -= farads
                c[j, i] -= farads
            return
        for here, there in ((first, second), (second, first)):
            if here in index:
                c[index[here], index[here]] += farads
                if there in moving:
                    aggressors.append((index[here], farads, moving[there]))

    def conduct(params, gate, first, second):
        passes.append((params, gate, index[first], index[second] if second in index else float(vdd)))

    # extracted wire
    for first, second, farads in capacitors:
        couple(first, second, farads)

    # devices of the drawn column; the sense amplifier's own load is in sense_input
    for device in column.devices:
        ends = [net for net in (device.drain, device.source) if net in index]
        if not ends:
            continue
        params = fitted_device(fitted, device.kind, device.width, device.length)
        if _sense_device(device):
            # sense_input holds these devices' load with pre_b still, so only their coupling to its edge is added
            if device.gate == "pre_b":
                for net in ends:
                    aggressors.append((index[net], params["cgate"] / 2, "pre_b"))
                conduct(params, "pre_b", ends[0], device.source if ends[0] == device.drain else device.drain)
            continue
        for net in ends:
            c[index[net], index[net]] += params["cdrain"]
            devices[net] += params["cdrain"]
            if device.gate.startswith("wl"):
                cells_on[net] += params["cdrain"]
        if device.gate in ("rsel_b", "pre_b"):
            # the channel's charge sits under the gate, half to each side
            for net in ends:
                couple(net, device.gate, params["cgate"] / 2, devices)
            conduct(params, device.gate, ends[0], device.source if ends[0] == device.drain else device.drain)

    # the pulling cell, from the schematic bitcell
    access, driver, _, _, _ = sizing.cell_ratios(blocks["bitcell"])
    access_params = fitted_device(fitted, "nfet", access.width, access.length)
    driver_params = fitted_device(fitted, "nfet", driver.width, driver.length)
    cells.append((access_params, driver_params, "wordline", index[falling]))

    # read lines in the whole circuit: the idle legs and their pitches of wire
    leg = next((d for d in blocks["column_mux"].devices if d.gate == "rsel_b"), None)
    if leg is None:
        raise ModelError("column_mux has no read leg on rsel_b")
    leg_drain = fitted_device(fitted, leg.kind, leg.width, leg.length)["cdrain"]
    for net in ("rbl", "rblb"):
        c[index[net], index[net]] += sense_input + idle_legs * (leg_drain + wires["periphery_wire_c"])

    # the neighbour's blb, lumped
    cells_per_line = sizing.CELLS_PER_BITLINE
    cell_drain = access_params["cdrain"]
    periphery = sum(fitted_device(fitted, d.kind, d.width, d.length)["cdrain"]
                    for block in (blocks["precharge"], blocks["column_mux"]) for d in block.devices
                    for net in (d.drain, d.source) if net == "blb")
    neighbour = neighbour_rows * cell_drain + cells_per_line * (wires["bl_wire_c"] + wires["bl_couple_c"]) + periphery
    c[index["neighbour"], index["neighbour"]] += neighbour
    couple("bl", "neighbour", cells_per_line * wires["bl_neighbour_c"])
    for device in blocks["precharge"].devices:
        if "blb" in (device.drain, device.source):
            passes.append((fitted_device(fitted, device.kind, device.width, device.length), "pre_b",
                           index["neighbour"], float(vdd)))
    if neighbour_pulls:
        cells.append((access_params, driver_params, "wordline", index["neighbour"]))

    # equation (4) on the falling bitline: its cells' drains, its wire (the neighbour's coupling among it)
    # and its periphery, which is the rest of the drawn column's devices on it
    count = sum(1 for d in column.devices if d.gate.startswith("wl") and falling in (d.drain, d.source))
    bitline = bit_line_load(count, cells_on[falling] / max(count, 1), wire[falling],
                            devices[falling] - cells_on[falling])
    if not math.isclose(bitline, c[index[falling], index[falling]], rel_tol=1e-9):
        raise ModelError(f"equation (4) gives {bitline:.4g} F on {falling}, the read path {c[index[falling], index[falling]]:.4g} F")
    loads = Loads(bitline=bitline, bitline_cells=cells_on[falling], bitline_wire=wire[falling],
                  bitline_periphery=devices[falling] - cells_on[falling],
                  read_line=float(c[index["r" + falling], index["r" + falling]]), neighbour=neighbour,
                  coupling=cells_per_line * wires["bl_neighbour_c"])
    return Path(names, c, aggressors, passes, cells), loads
