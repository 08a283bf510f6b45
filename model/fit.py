import argparse
import json
import sys
from pathlib import Path

from model import alpha_power, sweep
from model.corners import ROOT, CornerError, corner

PARAMS = ROOT / "model" / "params"


def fit(corner_name, folder=None):
    entry = corner(corner_name)
    vdd = entry["vdd"]
    devices = sweep.design_devices()
    curves = sweep.run(devices, corner_name, folder)
    fitted = {}
    for device in devices:
        data = curves[device]
        params = alpha_power.fit_saturation(*data["gate"], vdd)
        params |= alpha_power.fit_saturation_voltage(*data["drain"], params, vdd)
        kind, width, length = device
        params |= {"type": kind, "w": width, "l": length, "cgate": data["cgate"], "cdrain": data["cdrain"],
                   "idsat": float(data["gate"][1][-1])}
        fitted[sweep.name(device)] = params
    return {"corner": corner_name, "process": entry["process"], "vdd": vdd, "temp": entry["temp"], "devices": fitted}


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the alpha-power law to every device size of the blocks")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--work", help="folder for the ngspice run")
    args = parser.parse_args(argv)
    try:
        result = fit(args.corner, args.work)
    except (CornerError, sweep.SweepError, alpha_power.FitError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    PARAMS.mkdir(exist_ok=True)
    path = PARAMS / f"{args.corner}.json"
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    worst = max(device["fit_error"] for device in result["devices"].values())
    print(f"{path.relative_to(ROOT)}: {len(result['devices'])} devices, worst fit error {100 * worst:.1f} % of full current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
