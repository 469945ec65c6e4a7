"""The datasheet's curves (docs/datasheet.md), drawn from recorded runs:

    make datasheet-plots    (python benches/datasheet_plots.py VALUES CHAIN --out docs)

VALUES is a values.csv that `signoff run` (or `signoff sim`) wrote (columns row, where, value, unit,
netlist); CHAIN is runs/delay_chain.csv (delay_chain/run.py). It writes three small PNGs:
  datasheet_access_split.png  read access and the split at SAE against temperature at each corner
                              (rows read_access and bitline_split: extracted core, schematic periphery)
  datasheet_split_mismatch.png the split over the 20 mismatch samples at typ (bitline_split_mismatch)
  datasheet_delay_chain.png   the replica's split and access beside the delay chain's, at each corner,
                              temperature and crossing of the comparison
It plots what the files hold and judges nothing; a missing file, row or column, or a value that is not
a number, stops it with a message (exit 1). It prints the extremes it plotted, for the datasheet's text.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["typ", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
LABEL = {"typ": "typ (tt 1.20 V)", "slow_cold": "ss 1.08 V", "fast_hot": "ff 1.32 V", "sf_cold": "sf 1.08 V",
         "fs_hot": "fs 1.08 V"}


class PlotError(Exception):
    pass


def read_values(path):
    """{row: [(where, value)]} from a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: not a values.csv (columns row, where, value)")
        for record in reader:
            if record["value"] in ("", None):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise PlotError(f"{path}: row {record['row']} at {record['where']}: {record['value']!r} is not a number")
            rows.setdefault(record["row"], []).append((record["where"], value))
    return rows


def by_corner_temp(rows, name):
    """{corner: {temp: value}} of a row printed at 'CORNER temp=T' places."""
    if name not in rows:
        raise PlotError(f"values: no row {name}")
    out = {}
    for where, value in rows[name]:
        match = re.fullmatch(r"(\w+) temp=(-?[\d.]+)", where.strip())
        if match:
            out.setdefault(match.group(1), {})[float(match.group(2))] = value
    missing = [c for c in CORNERS if len(out.get(c, {})) < 2]
    if missing:
        raise PlotError(f"values: row {name} lacks both temperatures at {missing}")
    return out


def samples(rows, name):
    if name not in rows:
        raise PlotError(f"values: no row {name}")
    values = [v for where, v in rows[name] if re.search(r"sample \d+$", where)]
    if not values:
        raise PlotError(f"values: row {name} has no samples")
    return values


def read_chain(path):
    """[(design, case, where, {figure: value})] from runs/delay_chain.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise PlotError(f"{path}: empty")
    reader = csv.DictReader(lines)
    need = {"design", "case", "where", "split_mv", "t_access_ns"}
    if reader.fieldnames is None or not need <= set(reader.fieldnames):
        raise PlotError(f"{path}: columns {sorted(need)} expected")
    out = []
    for record in reader:
        try:
            figures = {k: float(record[k]) for k in ("split_mv", "t_access_ns")}
        except (TypeError, ValueError):
            raise PlotError(f"{path}: {record}: not a number")
        out.append((record["design"], record["case"], record["where"], figures))
    if not any(d == "replica" for d, *_ in out) or not any(d == "chain" for d, *_ in out):
        raise PlotError(f"{path}: needs both designs, replica and chain")
    return out


def plot_access_split(rows, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    access, split = by_corner_temp(rows, "read_access"), by_corner_temp(rows, "bitline_split")
    fig, (a, b) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for corner in CORNERS:
        temps = sorted(access[corner])
        a.plot(temps, [access[corner][t] for t in temps], "o-", label=LABEL[corner])
        temps = sorted(split[corner])
        b.plot(temps, [split[corner][t] for t in temps], "o-", label=LABEL[corner])
    a.axhline(4.0, color="k", ls="--", lw=0.8)
    a.set(xlabel="temperature (C)", ylabel="read access (ns)", title="CLK to Q (limit 4 ns)")
    for level in (70, 250):
        b.axhline(level, color="k", ls="--", lw=0.8)
    b.set(xlabel="temperature (C)", ylabel="split at SAE (mV)", title="bitline split (70 to 250 mV)")
    a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "datasheet_access_split.png")
    plt.close(fig)
    worst_access = max((v, c, t) for c in CORNERS for t, v in access[c].items())
    low = min((v, c, t) for c in CORNERS for t, v in split[c].items())
    high = max((v, c, t) for c in CORNERS for t, v in split[c].items())
    print(f"access: worst {worst_access[0]:.4g} ns at {worst_access[1]} {worst_access[2]:g} C")
    print(f"split: {low[0]:.4g} mV ({low[1]} {low[2]:g} C) to {high[0]:.4g} mV ({high[1]} {high[2]:g} C)")


def plot_mismatch(rows, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    values = samples(rows, "bitline_split_mismatch")
    fig, ax = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    ax.hist(values, bins=10, color="tab:blue")
    ax.set(xlabel="split at SAE (mV)", ylabel="samples",
           title=f"{len(values)} mismatch samples, typ")
    fig.tight_layout()
    fig.savefig(out / "datasheet_split_mismatch.png")
    plt.close(fig)
    print(f"mismatch: {len(values)} samples, {min(values):.4g} to {max(values):.4g} mV, mean {np.mean(values):.4g}, "
          f"sigma {np.std(values, ddof=1):.3g}")


def plot_chain(chain, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    places = list(dict.fromkeys(where for _, _, where, _ in chain))
    pick = {(d, w): f for d, _, w, f in chain}
    both = [w for w in places if ("replica", w) in pick and ("chain", w) in pick]
    if not both:
        raise PlotError("delay chain: no place with both designs' figures")
    x = range(len(both))
    fig, (a, b) = plt.subplots(2, 1, figsize=(7.5, 4.6), dpi=100, sharex=True)
    for design, marker in (("replica", "o"), ("chain", "s")):
        a.plot(x, [pick[(design, w)]["split_mv"] for w in both], marker, label=design)
        b.plot(x, [pick[(design, w)]["t_access_ns"] for w in both], marker, label=design)
    for level in (70, 250):
        a.axhline(level, color="k", ls="--", lw=0.8)
    a.set(ylabel="split at SAE (mV)", title="replica-bitline timing against a delay chain (same split at typ 25 C)")
    b.set(ylabel="read access (ns)")
    b.set_xticks(list(x))
    b.set_xticklabels([w.replace(" temp=", " ").replace(" vdd=", " ") for w in both], fontsize=6, rotation=30,
                      ha="right")
    a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "datasheet_delay_chain.png")
    plt.close(fig)
    for design in ("replica", "chain"):
        s = [pick[(design, w)]["split_mv"] for w in both]
        t = [pick[(design, w)]["t_access_ns"] for w in both]
        print(f"{design}: split {min(s):.4g} to {max(s):.4g} mV, access {min(t):.4g} to {max(t):.4g} ns over {len(both)} places")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("chain")
    parser.add_argument("--out", default="docs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        rows = read_values(args.values)
        chain = read_chain(args.chain)
        out.mkdir(parents=True, exist_ok=True)
        plot_access_split(rows, out)
        plot_mismatch(rows, out)
        plot_chain(chain, out)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
