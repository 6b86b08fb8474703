"""Model against the transistors"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_decks  # noqa: E402
import spice  # noqa: E402
from model import column, parameters  # noqa: E402

HOLD_TIME = 33e-3


def netlist_capacitors(path):
    """cap_cmim geometries on the nets that the model needs, and the extracted wire capacitance."""
    text = Path(path).read_text()
    wanted = {("cell0", "vssa"): "cell", ("g", "col"): "coupling", ("s", "out_col"): "integration",
              ("xnetwork_x", "xnetwork_y"): "flip"}
    found = {name: [] for name in wanted.values()}
    wire = {"integration": 0.0, "flip": 0.0, "input": 0.0, "cell": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and "cap_cmim" in fields:
            pair = (fields[1], fields[2])
            if pair in wanted:
                size = dict(re.findall(r"(\w+)=([\w.]+)", line))
                found[wanted[pair]].append((size["w"], size["l"]))
        elif fields and fields[0][0] in "Cc" and len(fields) == 4 and not fields[0].lower().startswith("cbus"):
            nets = {fields[1], fields[2]}
            value = spice_number(fields[3])
            if nets == {"s", "out_col"}:
                wire["integration"] += value
            elif nets == {"xnetwork_x", "xnetwork_y"}:
                wire["flip"] += value
            elif nets & {"s", "inn"}:
                wire["input"] += value
            elif "cell0" in nets:
                wire["cell"] += value
    empty = [name for name, sizes in found.items() if not sizes]
    if empty:
        raise spice.SimulationError(f"{path}: no cap_cmim found for {', '.join(empty)}")
    return found, wire


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise spice.SimulationError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def capacitor_run(env, include):
    """Geometries of the netlist's capacitors, and the deck that simulates each of them."""
    sizes, wire = netlist_capacitors(env["netlist"])
    geometries = sorted({size for group in sizes.values() for size in group})
    deck = ("capacitors", model_decks.capacitor_deck(include, geometries),
            [f"capacitor{k}" for k in range(len(geometries))])
    return sizes, wire, geometries, deck


def capacitor_totals(sizes, wire, geometries, values):
    """Capacitance of each group, from the simulated value of each geometry and the wire."""
    each = {size: values[f"capacitor{k}"] for k, size in enumerate(geometries)}
    total = {name: sum(each[size] for size in group) for name, group in sizes.items()}
    total["integration"] += wire["integration"]
    total["flip"] += wire["flip"]
    total["cell"] += wire["cell"]
    return total, wire["input"]


def capacitances(env, folder, include):
    """Capacitance of each group and the wire on the OTA's input, from one run of its own."""
    sizes, wire, geometries, deck = capacitor_run(env, include)
    return capacitor_totals(sizes, wire, geometries, spice.run(folder, *deck))


def curve(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def inside(values, sweep, name):
    """Refuse a level outside its DC sweep, where interpolation would hold the end value."""
    if min(values) < min(sweep) or max(values) > max(sweep):
        raise spice.SimulationError(f"{name} from {min(values):.3f} to {max(values):.3f} V leaves its DC sweep "
                                    f"of {min(sweep):.3f} to {max(sweep):.3f} V")


def front_end(folder, vdd, fd0, g0, kfd, divider):
    """Stored step below the dark level for each signal, from the DC curves and the ac gains.

    FD falls by k_fd per volt of signal, COL follows FD on the follower's DC curve, G falls by
    the Cc divider and VBUF follows G on the buffer's DC curve."""
    fd, col = curve(folder / "fd_sweep.txt")
    g, vbuf = curve(folder / "g_sweep.txt")
    fd_levels = vdd - np.array(model_decks.FD_DROPS)
    order = np.argsort(fd_levels)
    signals = np.linspace(0.0, 1.0, 101)
    fd_signal = [fd0]
    for step in np.diff(signals):
        gain = np.interp(fd_signal[-1], fd_levels[order], np.array(kfd)[order])
        fd_signal.append(fd_signal[-1] - gain * step)
    inside(fd_signal, fd, "FD")
    col_signal = np.interp(fd_signal, fd, col)
    g_signal = g0 - divider * (col_signal[0] - col_signal)
    inside(g_signal, g, "G")
    stored = np.interp(g_signal, g, vbuf)
    return signals, stored[0] - stored, g_signal


def main():
    env = spice.environment()
    folder = env["folder"]
    include = spice.include_lines(env)
    print(f"model bench at {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)

    # Start the transistor chain first, in three frames of two levels that run beside the blocks
    # Three short frames rather than two long ones keep the chain off the critical path of a fault
    # run, which simulates this bench at one corner after another
    frames = 3
    size = len(model_decks.LEVELS) // frames
    print(f"transistor chain at {len(model_decks.LEVELS)} levels, in {frames} frames of {size}", flush=True)
    chains = spice.start(folder, [
        (f"chain{k}", model_decks.chain_deck(include, model_decks.LEVELS[k * size:(k + 1) * size], k * size),
         [f"chain{k * size + j}" for j in range(size)]) for k in range(frames)])
    try:
        values = blocks(env, folder, include)
        chain = {}
        for result in spice.finish(chains):
            chain.update(result)
    finally:
        spice.stop(chains)
    compare(values, chain)


def blocks(env, folder, include):
    """Block simulations at the corner, and the parameter file they give the model.

    The decks that need nothing from another run at once, then the two that need the front end."""
    print("capacitors, OTA open loop, front end at DC, front row and leakage of off cells", flush=True)
    sizes, wire, geometries, capacitor_deck = capacitor_run(env, include)
    names = [f"kfd{k}" for k in range(len(model_decks.FD_DROPS))]
    names += [f"divider{k}" for k in range(len(model_decks.FD_DROPS))] + ["vclp"]
    first = spice.start(folder, [
        capacitor_deck,
        ("amplifier", model_decks.amplifier_deck(include), ["open_loop_gain", "input_capacitance"]),
        ("front_end", model_decks.front_end_deck(include, env["vdd"]), names),
        ("front_row", model_decks.front_row_deck(include), ["fd0", "g0", "vd", "dummy_level", "dark_row_level"]),
        ("leakage", model_decks.leakage_deck(include), ["leakage_low", "leakage_high"]),
    ])
    try:
        sized, amplifier, small, reset, leakage = spice.finish(first)
    finally:
        spice.stop(first)
    capacitance, wire_input = capacitor_totals(sizes, wire, geometries, sized)

    kfd = [small[f"kfd{k}"] for k in range(len(model_decks.FD_DROPS))]
    divider = float(np.mean([small[f"divider{k}"] for k in range(len(model_decks.FD_DROPS))]))
    signals, steps, g_signal = front_end(folder, env["vdd"], reset["fd0"], reset["g0"], kfd, divider)
    gain, bow = column.fit_front_end(signals, steps)
    print(f"  front end: gain {gain:.5f}, bow {bow:.5f} /V, Cc divider {divider:.5f}", flush=True)

    print("select charge on written cells and integrator dark read", flush=True)
    levels = np.interp(model_decks.LEVELS, signals, g_signal)
    second = spice.start(folder, [
        ("write", model_decks.write_deck(include, levels),
         [f"{kind}{k}" for k in range(len(levels)) for kind in ("buffer", "cell")]),
        ("dark_read", model_decks.dark_read_deck(include, reset["vd"]), ["dark_offset"]),
    ])
    try:
        written, dark = spice.finish(second)
    finally:
        spice.stop(second)
    buffer = np.array([written[f"buffer{k}"] for k in range(len(levels))])
    held = np.array([written[f"cell{k}"] for k in range(len(levels))])
    select_slope, _ = np.polyfit(buffer, held - buffer, 1)

    values = {
        "corner": env["corner"],
        "temperature": env["temp"],
        "cell_capacitance": capacitance["cell"],
        "integration_capacitance": capacitance["integration"],
        "flip_capacitance": capacitance["flip"],
        "coupling_capacitance": capacitance["coupling"],
        "input_capacitance": amplifier["input_capacitance"] + wire_input,
        "open_loop_gain": amplifier["open_loop_gain"],
        "front_end_gain": gain,
        "front_end_bow": bow,
        "dark_level": reset["vd"],
        "dummy_level": reset["dummy_level"],
        "dark_row_level": reset["dark_row_level"],
        "select_slope": float(select_slope),
        "dark_offset": dark["dark_offset"],
        "leakage_low": leakage["leakage_low"],
        "leakage_high": leakage["leakage_high"],
    }
    parameters.save(folder / "parameters.json", values)
    print(f"  parameters in {folder / 'parameters.json'}", flush=True)
    return parameters.load(folder / "parameters.json")


def compare(values, chain):
    """Model against the chain at each level, and the worst difference."""
    transfer = column.transfer_gain(values["cell_capacitance"], values["integration_capacitance"],
                                    values["open_loop_gain"], values["input_capacitance"])
    worst = 0.0
    print("  signal (V)   model (V)   transistors (V)   difference (mV)")
    for k, signal in enumerate(model_decks.LEVELS):
        predicted = column.output(signal, values["front_end_gain"], values["front_end_bow"], transfer,
                                  values["dark_offset"], values["dummy_level"], values["dark_row_level"],
                                  values["select_slope"])
        difference = 1000 * (predicted - chain[f"chain{k}"])
        worst = max(worst, abs(difference))
        print(f"  {signal:10.2f} {predicted:11.5f} {chain[f'chain{k}']:17.5f} {difference:17.3f}")
    leak = max(abs(values["leakage_low"]), abs(values["leakage_high"]))
    print(f"transfer_gain = {transfer:.6f}")
    print(f"front_end_gain = {values['front_end_gain']:.6f}")
    print(f"model_droop_mv = {1000 * column.droop(leak, HOLD_TIME, values['cell_capacitance']):.4f}")
    print(f"agree_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, parameters.ParameterError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
