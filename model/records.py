"""Long records from the model"""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import column, parameters  # noqa: E402


def transfer(values):
    return column.transfer_gain(values["cell_capacitance"], values["integration_capacitance"],
                                values["open_loop_gain"], values["input_capacitance"])


def linearity(values, levels=64):
    """Bus output over the 1 V pixel-model input, and its deviation from the least-squares line."""
    signals = np.linspace(0.0, 1.0, levels)
    outputs = np.array([column.output(v, values["front_end_gain"], values["front_end_bow"], transfer(values),
                                      values["dark_offset"], values["dummy_level"], values["dark_row_level"],
                                      values["select_slope"]) for v in signals])
    slope, intercept = np.polyfit(signals, outputs, 1)
    deviation = outputs - (slope * signals + intercept)
    full_scale = outputs.max() - outputs.min()
    return signals, outputs, 100 * deviation / full_scale


def droop_against_hold(values, holds):
    leak = max(abs(values["leakage_low"]), abs(values["leakage_high"]))
    return [1000 * column.droop(leak, hold, values["cell_capacitance"]) for hold in holds]


def noise_against_temperature(noise, temperatures):
    """Read noise at COL, each event's excess over kT/C held at its 85 C value."""
    reference = noise["temperature"]
    rows = []
    for temperature in temperatures:
        scale = np.sqrt(column.kelvin(temperature) / column.kelvin(reference))
        events = [(value * scale, kind) for value, kind in noise["events"].values()]
        rows.append((temperature, 1e6 * column.read_noise(events) / noise["to_input"],
                     1e6 * column.read_noise(events, binned=True) / noise["to_input"], column.snr_gain_db(events)))
    return rows


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["linearity", "droop", "noise"])
    parser.add_argument("run", type=Path, help="a model or noise bench's run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    args = parser.parse_args()
    corner = args.run.name

    if args.record == "linearity":
        values = parameters.load(args.run / "parameters.json")
        signals, outputs, inl = linearity(values)
        print(f"{corner}: 64 levels, INL {np.abs(inl).max():.4f} % of full scale (model)")
        write(args.out / f"linearity_{corner}.csv", ["signal_v", "output_v", "inl_pct"],
              zip(signals, outputs, inl))
    elif args.record == "droop":
        values = parameters.load(args.run / "parameters.json")
        holds = [1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 33e-3, 50e-3, 100e-3]
        droops = droop_against_hold(values, holds)
        print(f"{corner}: droop {droops[holds.index(33e-3)]:.3f} mV in 33 ms (model)")
        write(args.out / f"droop_{corner}.csv", ["hold_ms", "droop_mv"], zip([1e3 * h for h in holds], droops))
    else:
        path = args.run / "noise.json"
        if not path.exists():
            raise SystemExit(f"no noise record {path}")
        noise = json.loads(path.read_text())
        rows = noise_against_temperature(noise, [0, 27, 55, 85])
        for temperature, unbinned, binned, gain in rows:
            print(f"{corner}: {temperature} C, {unbinned:.1f} uV unbinned, {binned:.1f} uV binned, {gain:.2f} dB (model)")
        write(args.out / f"noise_{corner}.csv", ["temp_c", "unbinned_uv", "binned_uv", "snr_gain_db"], rows)


if __name__ == "__main__":
    try:
        main()
    except parameters.ParameterError as error:
        raise SystemExit(f"records failed: {error}")
