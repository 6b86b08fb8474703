"""Read noise estimate"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench  # noqa: E402
import model_decks  # noqa: E402
import spice  # noqa: E402
from model import column  # noqa: E402

# Node whose noise each event freezes
# S1 and the row reset freeze the charge of the S island, island v(s) - Cint v(out_col), which
# ISLAND_EVENTS reads through a probe
OUTPUTS = {
    "clamp": ("clamp", "xbuffer.g"),
    "write": ("write", "xmemory.cell0"),
    "s1": ("s1", "s"),
    "s2": ("s2", "xintegrator.xnetwork_x, xintegrator.xnetwork_y"),
    "reset": ("reset", "s"),
    "integrate": ("integrate", "bus"),
}
ISLAND_EVENTS = ("s1", "reset")

# Switches of each block, found by their gate nets and the nets their channel joins
# A drawn block's extracted netlist renames its devices, so no bench may look a switch up by name
INTEGRATOR_GATES = {name: (name, f"{name}_b") for name in model_decks.INTEGRATOR_SWITCHES}
BLOCK_SWITCHES = {
    "clamp": ("column_buffer", "xbuffer", ("clamp", "clamp_b"), {"g", "vclp"}),
    "write": ("column_buffer", "xbuffer", ("write", "write_b"), {"vbuf", "mline"}),
    "cell0": ("memory_column", "xmemory", ("sel0", "sel_b0"), {"mline", "cell0"}),
    "cell16": ("memory_column", "xmemory", ("sel16", "sel_b16"), {"mline", "cell16"}),
}

def device_noise(text):
    """Integrated output noise of each device, V rms.

    An OSDI device's own line is not a sum of its parts, so take the root sum of squares of its
    parts (channel, flicker, gate, junction and access resistances)."""
    lines = re.findall(r"^onoise_total_(.+?) = (\S+)$", text, re.M)
    whole = {name: float(value) for name, value in lines if " " not in name}

    def part_of(name):
        for index, letter in enumerate(name):
            if letter == "_" and name[:index] in whole:
                return name[:index]
        return None

    devices, parts = {}, {}
    for name, value in lines:
        owner = part_of(name)
        if owner is None:
            devices[name] = float(value)
        else:
            parts.setdefault(owner, []).append(float(value))
    for name in devices:
        if name.startswith("n."):
            values = parts.get(name, [])
            devices[name] = math.sqrt(sum(value ** 2 for value in values)) if values else float("nan")
    return devices


def subcircuit(text, cell):
    """Device lines of one subcircuit of the netlist."""
    start = text.find(f".subckt {cell} ")
    if start < 0:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    return text[start:text.index(".ends", start)].splitlines()


def devices_on(lines, instance, gates, channel=None):
    """ngspice names of the MOS devices whose gate is one of gates, and whose channel joins channel."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[5] in ("sg13_hv_nmos", "sg13_hv_pmos") and fields[2] in gates:
            if channel is None or {fields[1], fields[3]} == channel:
                model = "nsg13_hv_nmos" if fields[5].endswith("nmos") else "nsg13_hv_pmos"
                found.append(f"n.{instance}.{fields[0].lower()}.{model}")
    return found


def block_switches(netlist):
    """Switch devices of every block, from the netlist that the bench simulates."""
    text = Path(netlist).read_text()
    integrator = subcircuit(text, "integrator")
    found = {name: devices_on(integrator, "xintegrator", gates) for name, gates in INTEGRATOR_GATES.items()}
    for name, (cell, instance, gates, channel) in BLOCK_SWITCHES.items():
        found[name] = devices_on(subcircuit(text, cell), instance, gates, channel)
    empty = [name for name, devices in found.items() if not devices]
    if empty:
        raise spice.SimulationError(f"no switch device found for {', '.join(empty)}")
    return found

def check_log(event, text, total, switches):
    """Every closed switch and every rppd makes positive noise, and the parts add up to the total."""
    devices = device_noise(text)
    bad = [name for name, value in devices.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise spice.SimulationError(f"{event}: negative or undefined noise from {', '.join(bad[:5])}")
    resistors = [name for name in devices if name.endswith(".nr1")]
    if not resistors:
        raise spice.SimulationError(f"{event}: no rppd noise in the log")
    def loud(switch):
        return any(value > 0 for name, value in devices.items() if name == switch or name.startswith(switch + "."))

    silent = [name for name in resistors + switches if not loud(name)]
    if silent:
        raise spice.SimulationError(f"{event}: no noise from {', '.join(silent)}")
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(added / total - 1) > 0.05:
        raise spice.SimulationError(f"{event}: parts add to {added:.3e} V, total {total:.3e} V")
    return len(resistors), len(switches)


def main():
    env = spice.environment()
    folder = env["folder"]
    include = spice.include_lines(env)
    print(f"noise bench at {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)
    print("Estimate from .noise plus sampled kT/C: ngspice has no periodic noise analysis, so each "
          "sampling event is a .noise run in that phase's switch state, integrated from 1 kHz to 10 GHz", flush=True)

    print("capacitors and OTA gain", flush=True)
    capacitance, wire_input = model_bench.capacitances(env, folder, include)
    amplifier = spice.run(folder, "amplifier", model_decks.amplifier_deck(include),
                          ["open_loop_gain", "input_capacitance"])
    line = spice.run(folder, "line", model_decks.line_capacitance_deck(include), ["line_capacitance"])
    input_capacitance = amplifier["input_capacitance"] + wire_input
    transfer = column.transfer_gain(capacitance["cell"], capacitance["integration"], amplifier["open_loop_gain"],
                                    input_capacitance)
    island = capacitance["integration"] + input_capacitance + line["line_capacitance"]

    print("front end", flush=True)
    names = [f"divider{k}" for k in range(len(model_decks.FD_DROPS))]
    small = spice.run(folder, "front_end", model_decks.front_end_deck(include, env["vdd"]), names)
    row = spice.run(folder, "front_row", model_decks.front_row_deck(include), ["g0", "col_dark"])
    divider = float(np.mean([small[name] for name in names]))
    g, vbuf = model_bench.curve(folder / "g_sweep.txt")
    model_bench.inside([row["g0"]], g, "G")
    buffer_gain = float(np.interp(row["g0"], g, np.gradient(vbuf, g)))

    switches = block_switches(env["netlist"])
    rms = {}
    # S island's charge in volts across Cint
    observer = (island / capacitance["integration"], 1.0)
    for key, (event, node) in OUTPUTS.items():
        print(f"event {key}", flush=True)
        probe = observer if key in ISLAND_EVENTS else None
        deck = model_decks.noise_deck(include, event, node, row["g0"], row["col_dark"], probe).replace(
            f'echo "{event}_noise', f'echo "{key}_noise')
        rms[key] = spice.run(folder, f"noise_{key}", deck, [f"{key}_noise"])[f"{key}_noise"]
        states = model_decks.NOISE_STATES[event]
        closed = [device for name, shut in states.items() if shut for device in switches.get(name, [])]
        closed += switches["cell0"] if event in ("write", "integrate") else []
        closed += switches["cell16"] if event == "s2" else []
        resistors, checked = check_log(key, (folder / f"noise_{key}.log").read_text(), rms[key], closed)
        where = "the S island's charge over Cint" if probe else node
        print(f"  {rms[key] * 1e6:.1f} uV at {where}; {resistors} rppd and {checked} closed switch devices "
              f"make noise, and the parts add up to the total", flush=True)

    events = [
        ("row clamp", rms["clamp"] * buffer_gain * transfer, "cell"),
        ("row write", rms["write"] * transfer, "cell"),
        ("dummy clamp", rms["clamp"] * buffer_gain * transfer, "common"),
        ("dummy write", rms["write"] * transfer, "common"),
        ("az at S1", rms["s1"] * capacitance["integration"] / capacitance["flip"] * transfer, "common"),
        ("Cf storage", rms["s2"] * transfer, "common"),
        ("row reset, az and VOUT0 on Cint", rms["reset"], "read"),
        ("integrate", rms["integrate"], "read"),
    ]
    to_input = transfer * buffer_gain * divider
    print("  event              kind      output (uV)   at COL (uV)")
    for name, value, kind in events:
        print(f"  {name:18s} {kind:8s} {value * 1e6:12.1f} {value / to_input * 1e6:13.1f}")
    pairs = [(value, kind) for _, value, kind in events]
    unbinned = column.read_noise(pairs) / to_input
    binned = column.read_noise(pairs, binned=True) / to_input
    print(f"  unbinned {unbinned * 1e6:.1f} uV, binned pair {binned * 1e6:.1f} uV at COL, signal doubled when binned")
    common, each_row = (part / to_input for part in column.noise_parts(pairs))
    print(f"  common to every row of a read {common * 1e6:.1f} uV, of each row {each_row * 1e6:.1f} uV at COL")

    values = {"corner": env["corner"], "temperature": env["temp"], "to_input": to_input,
              "events": {name: [value, kind] for name, value, kind in events}}
    (folder / "noise.json").write_text(json.dumps(values, indent=2) + "\n")
    print(f"read_noise_uv = {unbinned * 1e6:.2f}")
    print(f"binned_noise_uv = {binned * 1e6:.2f}")
    print(f"common_noise_uv = {common * 1e6:.2f}")
    print(f"row_noise_uv = {each_row * 1e6:.2f}")
    print(f"snr_gain_db = {column.snr_gain_db(pairs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
