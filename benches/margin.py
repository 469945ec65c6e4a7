"""The read margin (R13): at each corner, the least split at SAE minus 4 sigma of the sense
amplifier's input offset, from the values that signoff itself wrote for a run.

signoff's benches share no results, so this reads signoff's own table of a run's values,
values.csv (build/signoff/islant/spec/values.csv after `signoff run`, or spec/values.csv of a
`signoff sim` folder), one file or several (a sim of the read bench and one of the sense bench).
Its columns are row, where, value, unit, netlist; `where` starts with the corner's name. The rows
that carry the split are those whose figure is read.split_mv, the sigma rows those whose figure is
sense.offset_mv with statistic "sigma"; both are found in the configuration (signoff/islant.toml
and the files it includes), and so are the corners.

The split rows measure the read bench's one word, 0xC5A3, on column 15 (benches/stimulus.py); in the
drawn core neighbouring bitlines run side by side, so other words and columns give a smaller split
(a checkerboard the least, on column 0), and the margin printed is this word's on that column.

For each corner of the configuration it prints the least split over its temperatures and samples,
and the margin: that split minus 4 times the sigma used, which is the largest sigma found (the
offset is measured at typical and at the corner where the latch is slowest; the largest of them
stands in at every corner). A missing or garbled file, a corner with no split, or no sigma at all
fails (exit 1): a margin that can't be computed is not printed as one.

    python benches/margin.py [values.csv ...] [--config signoff/islant.toml]    (make margin)
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_VALUES = ROOT / "build/signoff/islant/spec/values.csv"
DEFAULT_CONFIG = ROOT / "signoff/islant.toml"
SPLIT_FIGURE = "read.split_mv"
OFFSET_FIGURE = "sense.offset_mv"
SIGMAS = 4
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class MarginError(Exception):
    """A file is missing or garbled, or a corner or the sigma has no value."""


def load_config(path):
    """(corner names in order, rows carrying the split, sigma rows) of a configuration and the
    files it includes."""
    corners, split_rows, sigma_rows = [], set(), set()
    seen = set()

    def walk(file):
        file = Path(file)
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise MarginError(f"{file}: no such configuration") from None
        except tomllib.TOMLDecodeError as error:
            raise MarginError(f"{file}: not TOML ({error})") from None
        if "include" in data:
            walk(ROOT / data["include"] if not Path(data["include"]).is_absolute() else data["include"])
        corners.extend(c["name"] for c in data.get("corner", []))
        for spec in data.get("spec", []):
            if spec.get("figure") == SPLIT_FIGURE:
                split_rows.add(spec["name"])
            elif spec.get("figure") == OFFSET_FIGURE and spec.get("statistic") == "sigma":
                sigma_rows.add(spec["name"])

    walk(path)
    if not corners or not split_rows or not sigma_rows:
        raise MarginError(f"{path}: needs corners, a row of {SPLIT_FIGURE} and a sigma row of {OFFSET_FIGURE}")
    return corners, split_rows, sigma_rows


def read_values(path):
    """[(row, where, value)] of one values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such table of values (was the run made?)")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise MarginError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MarginError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value = fields[0], fields[1], fields[2]
        if value == "":
            continue  # a row that was not measured there carries no value
        try:
            number_value = float(value)
        except ValueError:
            raise MarginError(f"{path}:{number}: not a number: {value!r}") from None
        if not math.isfinite(number_value) or not where.strip():
            raise MarginError(f"{path}:{number}: a value that is not finite, or no place")
        found.append((row, where, number_value))
    return found


def corner_of(where):
    """The corner's name: the first word of `where` ("slow_cold temp=125.0", "typ sample 7",
    "typ, sigma of 20 samples")."""
    return where.replace(",", " ").split()[0]


def margins(values, corners, split_rows, sigma_rows):
    """({corner: least split}, (sigma, where it was found), {corner: margin}), in mV."""
    least = {}
    sigmas = []
    for row, where, value in values:
        corner = corner_of(where)
        if row in split_rows:
            if corner not in corners:
                raise MarginError(f"row {row} has a value at {where!r}, which is no corner of the configuration")
            least[corner] = min(value, least.get(corner, math.inf))
        elif row in sigma_rows:
            if value < 0:
                raise MarginError(f"row {row} at {where!r}: a negative sigma ({value})")
            sigmas.append((value, f"{row} at {where}"))
    missing = [c for c in corners if c not in least]
    if missing:
        raise MarginError(f"no split at corner {', '.join(missing)} (rows {', '.join(sorted(split_rows))})")
    if not sigmas:
        raise MarginError(f"no sigma of the offset (rows {', '.join(sorted(sigma_rows))})")
    sigma = max(sigmas)
    return least, sigma, {c: least[c] - SIGMAS * sigma[0] for c in corners}


def main(argv):
    parser = argparse.ArgumentParser(description="the read margin at each corner from signoff's values.csv")
    parser.add_argument("values", nargs="*", default=[DEFAULT_VALUES])
    parser.add_argument("--config", default=DEFAULT_CONFIG)
    args = parser.parse_args(argv[1:])
    try:
        corners, split_rows, sigma_rows = load_config(args.config)
        values = [v for path in args.values for v in read_values(path)]
        least, (sigma, source), margin = margins(values, corners, split_rows, sigma_rows)
    except MarginError as error:
        print(f"margin.py: {error}", file=sys.stderr)
        return 1
    print(f"# sigma of the offset: {sigma:.6g} mV ({source}); margin = least split - {SIGMAS} sigma")
    print("# the splits are the read bench's word (0xC5A3) on column 15; other words and columns split "
          "less, a checkerboard least, on column 0")
    print(f"sigma_mv = {sigma:.6g}")
    for corner in corners:
        print(f"split_min_{corner}_mv = {least[corner]:.6g}")
        print(f"margin_{corner}_mv = {margin[corner]:.6g}")
    print(f"margin_min_mv = {min(margin.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
