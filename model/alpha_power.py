import numpy as np
from scipy.optimize import curve_fit


class FitError(ValueError):
    pass


def saturation_current(vgs, drive, vt, alpha):
    """Sakurai and Newton: Id,sat = B (Vgs - Vt)^alpha, zero below threshold."""
    overdrive = np.clip(np.asarray(vgs, dtype=float) - vt, 0.0, None)
    return drive * overdrive**alpha


def saturation_voltage(vgs, vd0, vt, alpha, vdd):
    """Vd,sat = Vd0 ((Vgs - Vt) / (Vdd - Vt))^(alpha / 2)."""
    overdrive = np.clip(np.asarray(vgs, dtype=float) - vt, 0.0, None)
    return vd0 * (overdrive / (vdd - vt)) ** (alpha / 2)


def drain_current(vgs, vds, params, vdd):
    """The law in both regions, linear below Vd,sat as (2 - Vds / Vd,sat) (Vds / Vd,sat) Id,sat."""
    isat = saturation_current(vgs, params["drive"], params["vt"], params["alpha"])
    vdsat = saturation_voltage(vgs, params["vd0"], params["vt"], params["alpha"], vdd)
    vds = np.asarray(vds, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(vdsat > 0, vds / vdsat, 1.0)
    return np.where(ratio < 1.0, isat * (2 - ratio) * ratio, isat)


def _checked(x, y, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 8:
        raise FitError(f"{what}: the sweep needs at least 8 points of voltage and current")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{what}: the sweep holds values that are not numbers")
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{what}: the sweep voltage does not rise")
    return x, y


def fit_saturation(vgs, ids, vdd):
    """Alpha, threshold and drive from Id against Vgs at Vds = Vdd, fitted above the subthreshold knee."""
    vgs, ids = _checked(vgs, ids, "gate sweep")
    if ids.max() <= 0:
        raise FitError("gate sweep: the device never conducts")
    # fit from a tenth of full current up, where the law holds
    use = ids >= 0.1 * ids.max()
    if use.sum() < 5:
        raise FitError("gate sweep: too few points above the knee")
    # fit the normalised curve, so the drive starts near 1 whatever the device's size
    scale = ids.max()
    guess = (1.0 / (vdd - 0.45) ** 1.3, 0.45, 1.3)
    try:
        (drive, vt, alpha), _ = curve_fit(
            saturation_current, vgs[use], ids[use] / scale, p0=guess,
            bounds=([0, -0.5, 0.5], [np.inf, vdd - 0.2, 2.5]), maxfev=20000)
    except RuntimeError as error:
        raise FitError(f"gate sweep: {error}") from error
    drive *= scale
    model = saturation_current(vgs[use], drive, vt, alpha)
    worst = float(np.max(np.abs(model - ids[use]) / ids.max()))
    return {"drive": float(drive), "vt": float(vt), "alpha": float(alpha), "fit_error": worst}


def fit_saturation_voltage(vds, ids, params, vdd):
    """Vd0 from Id against Vds at Vgs = Vdd, with alpha and threshold held from the gate sweep."""
    vds, ids = _checked(vds, ids, "drain sweep")
    isat = saturation_current(vdd, params["drive"], params["vt"], params["alpha"])
    if isat <= 0:
        raise FitError("drain sweep: the gate fit gives no current at Vdd")

    def shape(v, vd0):
        ratio = np.clip(v / vd0, 0, 1)
        return (2 - ratio) * ratio

    try:
        (vd0,), _ = curve_fit(shape, vds, ids / isat, p0=(0.5 * vdd,), bounds=([0.02], [2 * vdd]), maxfev=20000)
    except RuntimeError as error:
        raise FitError(f"drain sweep: {error}") from error
    # the linear-region transconductance, for the square-law form of equations (9) and (10)
    slope = np.polyfit(vds[:4], ids[:4], 1)[0]
    return {"vd0": float(vd0), "k": float(slope / (vdd - params["vt"]))}
