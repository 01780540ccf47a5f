import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
ATTEMPTS = (  # file in doc/study, column heading
    ("class_ab", "1. class-AB, attenuated inputs"),
    ("current_trim", "2. class-A, current trims"),
    ("fast_gate", "3. class-A, gate-offset trims, sized for speed"),
    ("fast_gate_second", "3, second drawing: replica pedestal, small sinks"),
)
REFERENCE = ("baseline", "class-A baseline, gate-offset trims")


class StudyError(RuntimeError):
    """A run's figures that cannot make the table."""


def rows(config=ROOT / "signoff/multiplier.toml"):
    """Every row of the multiplier's configuration with its bounds, the specification's first."""
    own = tomllib.loads(config.read_text())
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    found = []
    for entry in limits.get("spec", []) + own.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise StudyError(f"row {entry['name']} has no bound")
        found.append((entry["name"], entry.get("min"), entry.get("max"), entry.get("unit", ""), entry.get("stretch", False)))
    return found


def load(path):
    """Figures of one run's values.csv, by row and corner."""
    if not path.is_file():
        raise StudyError(f"{path}: no such run")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: not a values.csv (row, where, value)")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}:{number}: {record['row']} has no number ({record['value']!r})") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}:{number}: {record['row']} is {value}")
            corner = record["where"].replace(",", " ").split()[0]
            figures.setdefault((record["row"], corner), []).append(value)
    return figures


def worst(values, minimum, maximum):
    """The figures that decide the row: the least for a lower bound, the greatest for an upper, both for two."""
    if minimum is not None and maximum is not None:
        return [min(values), max(values)]
    return [min(values)] if minimum is not None else [max(values)]


def met(values, minimum, maximum):
    return all((minimum is None or value >= minimum) and (maximum is None or value <= maximum) for value in values)


def cell(figures, name, corner, minimum, maximum):
    values = figures.get((name, corner))
    if not values:
        raise StudyError(f"{name} at {corner}: no figure")
    decisive = worst(values, minimum, maximum)
    text = " to ".join(f"{value:.3g}" for value in decisive)
    return text if met(decisive, minimum, maximum) else f"**{text}**"


def bound(minimum, maximum, unit):
    parts = ([f"at least {minimum:g}"] if minimum is not None else []) + ([f"at most {maximum:g}"] if maximum is not None else [])
    return f"{' and '.join(parts)} {unit}".strip()


def table(runs, row_list, generator="doc/study/table.py"):
    """The list-table of every row at each corner for every run, a missed figure in bold."""
    lines = [f".. list-table:: Every row at tt, ss_cold and ff_hot (written by ``{generator}``)",
             "   :header-rows: 1", "", "   * - Row", "     - Corner"]
    lines += [f"     - {heading}" for _, heading, _ in runs]
    for name, minimum, maximum, unit, stretch in row_list:
        label = f"{name} ({bound(minimum, maximum, unit)}{', stretch' if stretch else ''})"
        for corner in CORNERS:
            lines.append(f"   * - {label if corner == CORNERS[0] else ''}".rstrip())
            lines.append(f"     - {corner}")
            lines += [f"     - {cell(figures, name, corner, minimum, maximum)}" for _, _, figures in runs]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/study/table.py", description="The squarer study's table from the runs' values.csv.")
    parser.add_argument("--out", type=Path, default=FOLDER / "table.rst")
    args = parser.parse_args(argv)
    try:
        runs = [(name, heading, load(FOLDER / f"{name}.csv")) for name, heading in (REFERENCE, *ATTEMPTS)]
        text = table(runs, rows())
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
