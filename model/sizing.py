import math

import numpy as np

from model import alpha_power
from model.netlist import key

CELLS_PER_BITLINE = 16
ROW_ADDRESS_LINES = 4
COLUMN_ADDRESS_LINES = 3
BYTES = 8
CELLS_PER_WORDLINE = 2**COLUMN_ADDRESS_LINES * BYTES
SIGMAS = 3.0


def sigma_vt(kind, width, length):
    """The kit's mismatch of Vt: its matching constant times its size factor (nfet_01v8 only has one)."""
    area = width * length
    if kind == "nfet":
        factor = (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / area + 0.999)
        return 3.356e-3 * factor / math.sqrt(area)
    return 5.856e-3 / math.sqrt(area)


def word_line_load(cgate, cgs, cgd, bytes_=BYTES, column_lines=COLUMN_ADDRESS_LINES):
    """Equation (1): two access gates in each of the 2^n x bytes cells of a row."""
    return 2 * (2**column_lines * bytes_) * (cgate + cgs + cgd)


def word_line_delay(r_wire, c_wire, c_load, c_driver, i_drive, vdd, vt, alpha, t_input):
    """Equation (2), with Sakurai's input-slope term (1/2 - (1 - vt/vdd)/(1 + alpha)) in place of the printed one."""
    slope = 0.5 - (1 - vt / vdd) / (1 + alpha)
    return (0.377 * r_wire * c_wire + 0.693 * r_wire * c_load
            + (c_driver + c_wire + c_load) * vdd / (2 * i_drive) + slope * t_input)


def word_line_power(c_driver, c_load, frequency, vdd, swing):
    """Equation (3)."""
    return (c_driver + c_load) * frequency * vdd * swing


def bit_line_load(cells, c_cell_drain, c_wire, c_periphery=0.0):
    """Equation (4), counting the cells on the bitline (rows, not column lines) and the periphery on it."""
    return cells * c_cell_drain + c_wire + c_periphery


def bit_line_delay(c_bitline, split, i_cell):
    """Equation (5)."""
    return c_bitline * split / i_cell


def bit_line_power(c_bitline, frequency, vdd, half_swing_columns, half_swing, bytes_=BYTES):
    """Equation (6): the selected column swings fully, the others by half_swing."""
    return (c_bitline * frequency * vdd * vdd + half_swing_columns * c_bitline * frequency * vdd * half_swing) * bytes_


def read_rise(vdd, vt_driver, k_access, k_driver, vdsat_access):
    """Equation (9): rise of the 0 node in a read, from the access device in saturation against the driver in its linear region."""
    headroom = vdd - vt_driver
    pull = k_access * (headroom * vdsat_access - vdsat_access**2 / 2)
    root = 1 - 2 * pull / (k_driver * headroom**2)
    return headroom * (1 - math.sqrt(root)) if root > 0 else headroom


def write_level(vdd, vt_access, k_load, k_access, vdsat_load, vt_load):
    """Equation (10): level of the 1 node while the access device pulls it against the load in saturation.

    As printed, (10) mixes the two thresholds. The balance is written here with the access
    device's headroom outside and the load's inside, which is what the current balance gives."""
    headroom = vdd - vt_access
    pull = k_load * ((vdd - vt_load) * vdsat_load - vdsat_load**2 / 2)
    root = 1 - 2 * pull / (k_access * headroom**2)
    return headroom * (1 - math.sqrt(root)) if root > 0 else headroom


def shifted(params, dvt, vdd):
    """A device with its threshold moved by dvt: drive held, k and Vd,sat taken at the new overdrive."""
    moved = dict(params)
    moved["vt"] = params["vt"] + dvt
    moved["k"] = params["k"] * (vdd - moved["vt"]) / (vdd - params["vt"])
    return moved


def vdsat(params, vdd):
    return float(alpha_power.saturation_voltage(vdd, params["vd0"], params["vt"], params["alpha"], vdd))


def cell_ratios(cell):
    """R1 and R2 of equation (7) from the cell's own devices."""
    access = [d for d in cell.devices if d.gate in ("wl",)]
    drivers = [d for d in cell.devices if d.kind == "nfet" and d.gate not in ("wl",)]
    loads = [d for d in cell.devices if d.kind == "pfet"]
    if len(access) != 2 or len(drivers) != 2 or len(loads) != 2:
        raise ValueError(f"{cell.name}: expected two access, two driver and two load devices")
    ratio = lambda device: device.width / device.length
    return access[0], drivers[0], loads[0], ratio(drivers[0]) / ratio(access[0]), ratio(loads[0]) / ratio(access[0])


def read_stability(fitted, access, driver, vdd, ratio_scale=1.0, sigmas=SIGMAS):
    """Rise of the 0 node, at the mean and with the access device fast and the driver slow by sigmas each."""
    pa, pd = fitted[key(access)], fitted[key(driver)]
    da = sigmas * sigma_vt(access.kind, access.width, access.length)
    dd = sigmas * sigma_vt(driver.kind, driver.width, driver.length)
    mean = read_rise(vdd, pd["vt"], pa["k"], pd["k"] * ratio_scale, vdsat(pa, vdd))
    fast, slow = shifted(pa, -da, vdd), shifted(pd, dd, vdd)
    worst = read_rise(vdd, slow["vt"], fast["k"], slow["k"] * ratio_scale, vdsat(fast, vdd))
    # the other driver must stay off: its threshold is taken low by sigmas
    trip = pd["vt"] - dd
    return mean, worst, trip


def write_ability(fitted, access, load, vdd, ratio_scale=1.0, sigmas=SIGMAS):
    """Level of the 1 node in a write, at the mean and with the access device slow and the load fast by sigmas each."""
    pa, pl = fitted[key(access)], fitted[key(load)]
    da = sigmas * sigma_vt(access.kind, access.width, access.length)
    dl = sigmas * sigma_vt(load.kind, load.width, load.length)
    mean = write_level(vdd, pa["vt"], pl["k"] * ratio_scale, pa["k"], vdsat(pl, vdd), pl["vt"])
    slow, fast = shifted(pa, da, vdd), shifted(pl, -dl, vdd)
    worst = write_level(vdd, slow["vt"], fast["k"] * ratio_scale, slow["k"], vdsat(fast, vdd), fast["vt"])
    trip = pa["vt"] - da
    return mean, worst, trip


def ratio_limit(function, target, low=0.2, high=20.0):
    """The ratio scale at which function(scale) crosses target, by bisection on a monotonic function."""
    f_low, f_high = function(low) - target, function(high) - target
    if f_low * f_high > 0:
        return float("nan")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (function(middle) - target) * f_low > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def stages(c_load, c_input, fanout=4.0):
    """Odd stage count of a tapered inverter chain (an odd count keeps a NAND row's polarity)."""
    count = max(1, round(math.log(max(c_load / c_input, 1.0)) / math.log(fanout)))
    return count if count % 2 else count + 1


def inverter_delay(n_params, p_params, c_load, vdd):
    """The CV/2I term of equation (2) for one inverter, averaging rise and fall."""
    i_n = float(alpha_power.saturation_current(vdd, n_params["drive"], n_params["vt"], n_params["alpha"]))
    i_p = float(alpha_power.saturation_current(vdd, p_params["drive"], p_params["vt"], p_params["alpha"]))
    return 0.5 * (c_load * vdd / (2 * i_n) + c_load * vdd / (2 * i_p))


def cell_current(fitted, access, driver, vdd):
    """Read current of the cell: the access device in saturation with its source at the 0 node."""
    pa, pd = fitted[key(access)], fitted[key(driver)]
    rise = read_rise(vdd, pd["vt"], pa["k"], pd["k"], vdsat(pa, vdd))
    return float(alpha_power.saturation_current(vdd - rise, pa["drive"], pa["vt"], pa["alpha"]))


def split_at(i_cell, window, c_path):
    """Bitline split after the cell has pulled for window seconds, equation (5) turned round."""
    return i_cell * window / c_path


def read_fail_probability(split, offset_sigma, noise_sigma):
    """One-sided probability that offset and noise together exceed the split."""
    from scipy.stats import norm

    total = math.hypot(offset_sigma, noise_sigma)
    return float(norm.sf(split / total))
