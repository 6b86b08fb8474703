"""ngspice runs for the command benches"""

import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERRORS = ("error", "fatal", "aborted", "timestep too small", "no such vector", "singular matrix")


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, supplies and the included files that signoff gives a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
              "SIGNOFF_VDDD", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def spiceinit(folder):
    """Kit start-up file beside the decks, on one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise SimulationError(f"missing {kit}")
    text = kit.read_text() + "\nset num_threads=1\n"
    target = Path(folder) / ".spiceinit"

    # Write it once, and by rename: a run started a moment earlier may be reading it
    if target.exists() and target.read_text() == text:
        return
    partial = target.with_name(f".spiceinit.{os.getpid()}")
    partial.write_text(text)
    partial.replace(target)


def run(folder, name, text, expect):
    """Write NAME.sp, run it in batch mode and return the figures it echoes.

    Every name in expect must be printed once with a number, or the run fails."""
    return run_together(folder, [(name, text, expect)])[0]


def run_together(folder, decks):
    """Run several decks at once, each as its own one-thread ngspice, and return their figures."""
    return finish(start(folder, decks))


def start(folder, decks):
    """Start each of decks, given as (name, text, expect), in ngspice and return the running runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    running = []
    for name, text, expect in decks:
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = folder / f"{name}.log"
        print(f"  running {deck.name}", flush=True)
        handle = log.open("w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=handle,
                                   stderr=subprocess.STDOUT, text=True)
        running.append((deck, log, handle, process, expect))
    return running


def finish(running):
    """Wait for every run; each must end cleanly and print every name it was given."""
    results = []
    for deck, log, handle, process, expect in running:
        code = process.wait()
        handle.close()
        if code != 0:
            raise SimulationError(f"{deck} ended with code {code}, see {log}")
        results.append(figures(log.read_text(), expect, log))
    return results


def stop(running):
    for _, _, handle, process, _ in running:
        if process.poll() is None:
            process.kill()
            process.wait()
        handle.close()


def figures(text, expect, source="output"):
    found = {}
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERRORS) and not lowered.startswith("warning"):
            raise SimulationError(f"{source}: {line.strip()}")
        # Refuse an operating point that only the transient fallback found, whose end need not be DC
        if lowered.startswith("note: transient op started"):
            raise SimulationError(f"{source}: the operating point came only from the transient fallback")
        match = FIGURE.match(line)
        if match and match.group(1) in expect:
            if match.group(1) in found:
                raise SimulationError(f"{source}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in expect if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    bad = [name for name, value in found.items() if value != value or abs(value) == float("inf")]
    if bad:
        raise SimulationError(f"{source}: {', '.join(bad)} is not a number")
    return found


def include_lines(env):
    return [f".include {env['header']}", f".include {env['netlist']}"]
