"""Write a point that make size chose into the cells: run by hand, never by make size.

    .venv/bin/python -m sizer.apply --point kriging:57 [--csv runs/size.csv] [--cells cells]

Sets K_REP (islant_replica's XF*/XL* lines), the latch and its loads and the tail (islant_sense),
the SAE driver's last stage (its PMOS and NMOS in their ratio) and the write driver (islant_wdrv),
exactly as the column deck did for that point (sizer/deck.py, sized_cells), and puts above each line
it sets a comment naming the run and the point, e.g.
    * make size (runs/size.md, kriging point 57): W 1.23 um, was 1.0 um
A comment of an earlier apply directly above a line is replaced, not stacked. The other comments
beside the devices (the reasons of the first cut) are left for the designer to bring in line.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from . import cells as C  # noqa: E402
from . import deck as D  # noqa: E402

MARK = "* make size ("
_PHRASE = re.compile(r"K_REP = \d+ forced cells on RWL, \d+ load cells")


def read_points(path):
    """The rows of runs/size.csv (its leading '#' lines are its header note)."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def point_sizes(rows, spec):
    """(sizes, search, index, feasible) of 'search:index' (e.g. kriging:46) or 'best:search'."""
    search, _, index = spec.partition(":")
    if search == "best":
        hits = [r for r in rows if r["search"] == index and r["best"] == "1"]
        if not hits:
            raise SystemExit(f"search {index} has no feasible point in the run")
    else:
        hits = [r for r in rows if r["search"] == search and r["index"] == index]
        if not hits:
            raise SystemExit(f"no point {spec} in the run (give search:index, e.g. kriging:46)")
    r = hits[0]
    sizes = {"k_rep": int(r["k_rep"])}
    sizes.update({k: float(r[k]) for k in ("w_latch_um", "w_tail_um", "w_sae_p_um", "w_wdrv_um")})
    return sizes, r["search"], int(r["index"]), r["feasible"] == "1"


def _comment(where, text):
    return f"{MARK}{where}): {text}"


def apply(cells_dir, sizes, where):
    """Write the sizes into cells_dir/*.sp; returns [(file, line written)]."""
    cells_dir = Path(cells_dir)
    texts = C.read_cells(cells_dir)
    sized, subs = D.sized_cells(texts, sizes)
    done = []
    for stem in sorted({s[0] for s in subs}):
        lines = sized[stem].splitlines()
        marks = []
        for s_stem, sub, dev, old, new in subs:
            if s_stem != stem:
                continue
            if dev == "K_REP":
                first = C.replica_cells(sized[stem], sub)[0][0]
                marks.append((first, _comment(where, f"K_REP = {new} of {len(C.replica_cells(sized[stem], sub))} "
                                                     f"cells forced, was {old}")))
            else:
                d = C.find_device(sized[stem], sub, dev)
                marks.append((d.line, _comment(where, f"W {new:.4g} um, was {old:.4g} um")))
        for line, text in sorted(marks, reverse=True):
            if line > 0 and lines[line - 1].startswith(MARK):
                lines[line - 1] = text
            else:
                lines.insert(line, text)
            done.append((stem, text))
        out = "\n".join(lines) + "\n"
        k = int(sizes["k_rep"])
        n = len(C.replica_cells(out)) if stem == "islant_replica" else 0
        if stem == "islant_replica":
            out = _PHRASE.sub(f"K_REP = {k} forced cells on RWL, {n - k} load cells", out)
        (cells_dir / f"{stem}.sp").write_text(out)
    return done


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sizer.apply", description=__doc__.splitlines()[0])
    ap.add_argument("--point", required=True, help="search:index (e.g. kriging:57) or best:kriging")
    ap.add_argument("--csv", default=str(ROOT / "runs" / "size.csv"))
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    a = ap.parse_args(argv)
    sizes, search, index, ok = point_sizes(read_points(a.csv), a.point)
    if not ok:
        print(f"warning: {search} point {index} is not feasible in that run", file=sys.stderr)
    md = Path(a.csv).resolve().with_suffix(".md")
    where = f"{md.relative_to(ROOT) if md.is_relative_to(ROOT) else md}, {search} point {index}"
    for stem, text in apply(a.cells, sizes, where):
        print(f"{stem}.sp: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
