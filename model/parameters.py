"""Model parameters from the block simulations"""

import json
import math
from pathlib import Path

# Every parameter that the model's figures use, with its unit
REQUIRED = {
    "corner": "",
    "temperature": "C",
    "cell_capacitance": "F",
    "integration_capacitance": "F",
    "flip_capacitance": "F",
    "coupling_capacitance": "F",
    "input_capacitance": "F",
    "open_loop_gain": "V/V",
    "front_end_gain": "V/V",
    "front_end_bow": "1/V",
    "dark_level": "V",
    "dummy_level": "V",
    "dark_row_level": "V",
    "select_slope": "V/V",
    "dark_offset": "V",
    "leakage_low": "A",
    "leakage_high": "A",
}


class ParameterError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"no parameter file {path}")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    if not isinstance(values, dict):
        raise ParameterError(f"{path} holds no table of parameters")
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    for name in REQUIRED:
        if name == "corner":
            continue
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} = {value!r} is not a finite number")
    return values


def save(path, values):
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ParameterError(f"cannot save without {', '.join(missing)}")
    Path(path).write_text(json.dumps(values, indent=2, sort_keys=True) + "\n")
