"""Model parameter files"""

import math
import pathlib

TYPICAL = {
    "ratio": 12,
    "tref_s": 20e-9,
    "fmid_band0_hz": 330e6,
    "band_step": 1.12,
    "vmid_v": 0.85,
    "kvco_hz_per_v": 300e6,
    "ring_lag_s": 5e-9,
    "speed": 1.0,
    "icp_a": 150e-6,
    "cloop_f": 5e-12,
    "capture_early_s": 450e-12,
    "capture_late_s": 700e-12,
    "injection_slope": 0.2,
    "injection_range_s": 100e-12,
    "bound_s": 500e-12,
    "bound_window_s": 350e-12,
    "reset_s": 200e-12,
    "pump_mismatch": 0.0,
    "trim_step": 0.012,
    "arbiter_sense": 1,
    "arbiter_flip_s": 0.0,
    "window_s": 100e-12,
    "leak_a": 0.3e-9,
    "hold_open_v": 0.0,
    "restart_v": 0.0,
    "reconnect_v": 0.0,
    "restart_error_s": 0.0,
    "preset_low_v": 0.5,
    "preset_high_v": 1.2,
    "preset_taps": 32,
    "vctrl_low_v": 0.5,
    "vctrl_high_v": 1.2,
}

INTEGERS = {"ratio", "preset_taps", "arbiter_sense"}


class ParamsError(ValueError):
    pass


def read(path):
    """Parameters from a file of name value lines; every name must be known and present."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ParamsError(f"{path}:{number}: expected 'name value', found {line.strip()!r}")
        name, value = fields
        if name not in TYPICAL:
            raise ParamsError(f"{path}:{number}: unknown parameter {name}")
        if name in found:
            raise ParamsError(f"{path}:{number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParamsError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ParamsError(f"{path}:{number}: {name} is not finite")
        found[name] = int(number_value) if name in INTEGERS else number_value
    missing = [name for name in TYPICAL if name not in found]
    if missing:
        raise ParamsError(f"{path}: missing {', '.join(missing)}")
    return found


def write(path, values, notes=()):
    """Write every parameter in the table's order, with comment lines first."""
    missing = [name for name in TYPICAL if name not in values]
    if missing:
        raise ParamsError(f"cannot write {path}: missing {', '.join(missing)}")
    lines = [f"# {note}" for note in notes]
    for name in TYPICAL:
        value = values[name]
        lines.append(f"{name} {int(value)}" if name in INTEGERS else f"{name} {float(value):.6g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
