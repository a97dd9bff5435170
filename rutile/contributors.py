# rutile_lna noise contributors from a .noise summary

import math
import sys
from pathlib import Path

from rutile import measure
from rutile.measure import MeasureError

PREFIX = "onoise_"
SUM_TOLERANCE = 0.01


def read_raw(path):
    """Read an ngspice ASCII raw file of one point into a dict of values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path.name}: not an ASCII raw file") from None
    names = [lines[first + index].split()[1] for index in range(count)]

    # read the one point, index first
    cells = " ".join(lines[start:]).split()
    if len(cells) != count + 1:
        raise MeasureError(f"{path.name}: {len(cells) - 1} values for {count} variables, expected one point")
    try:
        values = [float(cell.split(",")[0]) for cell in cells[1:]]
    except ValueError:
        raise MeasureError(f"{path.name}: a value is not a number") from None
    return dict(zip(names, values))


def instance_of(name):
    """Top-level instance of a generator, as block.device (xcancel.xm2)."""
    path = name[len(PREFIX):].split(".")
    if len(path) < 4 or path[1] != "xdut":
        raise MeasureError(f"generator {name} is not inside xdut")
    return f"{path[2]}.{path[3]}"


def contributions(values):
    """Output noise power of each instance, from its leaf generators."""
    names = [name for name in values if name.startswith(PREFIX) and name != "onoise_spectrum"]
    leaves = [name for name in names if not any(other.startswith(name + "_") for other in names)]
    power = {}
    for name in leaves:
        power[instance_of(name)] = power.get(instance_of(name), 0.0) + values[name] ** 2
    return power


def summary(values):
    for needed in ("onoise_spectrum", "inoise_spectrum", "frequency"):
        if needed not in values:
            raise MeasureError(f"{needed} is missing")
    total = values["onoise_spectrum"] ** 2
    power = contributions(values)
    if abs(sum(power.values()) - total) > SUM_TOLERANCE * total:
        raise MeasureError(f"generators sum to {sum(power.values()):.4g} V^2/Hz, total is {total:.4g}")

    # refer each instance to the source's 290 K noise
    gain_squared = total / values["inoise_spectrum"] ** 2
    source = 4 * measure.BOLTZMANN * measure.T0_KELVIN * measure.SOURCE_OHMS
    rows = sorted(((share / total, share / gain_squared / source, name) for name, share in power.items()), reverse=True)
    factor = 1 + values["inoise_spectrum"] ** 2 / source
    return values["frequency"], factor, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 1:
        print("contributors: usage: python3 -m rutile.contributors RAW [RAW ...] [--top N]", file=sys.stderr)
        return 2
    top = 12
    if "--top" in argv:
        top = int(argv[argv.index("--top") + 1])
        argv = argv[:argv.index("--top")] + argv[argv.index("--top") + 2:]
    try:
        for path in argv:
            freq, factor, rows = summary(read_raw(path))
            print(f"{freq / 1e6:g} MHz: noise factor {factor:.3f}, NF {10 * math.log10(factor):.2f} dB")
            print(f"  {'instance':<18} {'share %':>8} {'adds to F':>10}")
            for share, added, name in rows[:top]:
                print(f"  {name:<18} {100 * share:8.1f} {added:10.4f}")
    except (MeasureError, OSError) as error:
        print(f"contributors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
