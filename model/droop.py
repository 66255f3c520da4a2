"""Standby droop of the loop capacitor"""

import math
import os
import pathlib
import sys

from model import equations

STANDBY_S = 100e-6
# A guard buffer's operating point outside the rails by more than this is not a solution
GUARD_MARGIN_V = 0.1


class DroopError(ValueError):
    pass


def read_leakage(path):
    """The hold bench's table: the loop capacitor, then (vctrl, leakage, guard) a point."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DroopError(f"{path}: no such file")
    capacitance, points = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise DroopError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DroopError(f"{path}:{number}: a value is not finite")
        if fields[0] == "cloop_f" and len(values) == 1:
            capacitance = values[0]
        elif fields[0] == "leak_a" and len(values) == 3:
            points.append(tuple(values))
        else:
            raise DroopError(f"{path}:{number}: unknown line {line.strip()!r}")
    if capacitance is None or not 1e-12 < capacitance < 20e-12:
        raise DroopError(f"{path}: no loop capacitor between 1 and 20 pF ({capacitance})")
    if len(points) < 2:
        raise DroopError(f"{path}: {len(points)} leakage points, at least 2 needed")
    return capacitance, points


def worst_droop(capacitance, points, vdd, standby_s=STANDBY_S):
    """Largest move of the held vctrl over standby_s across the points, signed as the model's
    droop (positive when vctrl falls), the vctrl where it happens, and the number of points
    left out.

    A point whose guard sits outside the rails by more than GUARD_MARGIN_V is a false operating
    point and is left out of the worst, but counted, so that the bench's row on that count
    fails. Fewer than two sound points void the run.
    """
    worst, where, unsound = 0.0, None, 0
    for volts, leak, guard in points:
        if not -GUARD_MARGIN_V <= guard <= vdd + GUARD_MARGIN_V:
            unsound += 1
            continue
        fit = {"leak_a": leak, "cloop_f": capacitance}
        droop = volts - equations.standby(fit, volts, standby_s)
        if where is None or abs(droop) > abs(worst):
            worst, where = droop, volts
    if len(points) - unsound < 2:
        raise DroopError(f"{unsound} of {len(points)} operating points put the guard outside the rails")
    return worst, where, unsound


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not math.isfinite(vdd):
            raise DroopError("SIGNOFF_VDD is not set")
        capacitance, points = read_leakage(folder / "hold_leak.txt")
        droop, volts, unsound = worst_droop(capacitance, points, vdd)
    except DroopError as error:
        print(f"droop: {error}", file=sys.stderr)
        return 1
    print(f"droop: worst at vctrl {volts:.3f} V over {len(points) - unsound} of {len(points)} points, "
          f"{capacitance * 1e12:.3f} pF", file=sys.stderr)
    print(f"droop_mv = {droop * 1e3:.4f}")
    print(f"unsound_points = {unsound}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
