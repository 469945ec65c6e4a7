"""make size: the sizer's one command.

    .venv/bin/python -m sizer [--workers 3] [--out runs/size.md] [--csv runs/size.csv]

Reads cells/ as they are when it starts, evaluates the first cut (point 0: the reference of the
energy formula and of the report), then runs the Kriging search (40 Latin hypercube points, seed 1,
then 40 constrained-EI points) and the plain Latin hypercube search (80 points, seed 2) on one
pool of workers (one ngspice each), the Kriging search's runs first. Writes runs/size.md and
runs/size.csv (one line a point), and every figure of every run to build/size/size.json (not
committed); every run folder stays under build/size/. Exits non-zero if the first cut cannot
be evaluated or more than a tenth of the points failed to simulate.
"""
import os

# one thread for the processes' linear algebra: the workers' ngspice runs have the cores
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import argparse  # noqa: E402
import datetime  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import threading  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tables.ngspice import ngspice_version, pdk_root  # noqa: E402

from . import cells as C  # noqa: E402
from . import column, report, search, space  # noqa: E402
from . import figures as F  # noqa: E402

N_LHS, N_EI, N_PLAIN = 40, 40, 80
SEED_KRIGING, SEED_PLAIN, SEED_GP = 1, 2, 0
FIRST_CUT = "93d1afe"   # the first cut's commit (its CI run: runs/signoff-ci.md; the power bench's 2.34 pJ)


def cells_at(commit):
    """{stem: text} of cells/*.sp at a commit (git show), for the first cut's reference point."""
    names = subprocess.run(["git", "ls-tree", "--name-only", commit, "cells/"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    out = {}
    for n in names:
        if n.endswith(".sp"):
            out[Path(n).stem] = subprocess.run(["git", "show", f"{commit}:{n}"], cwd=ROOT, capture_output=True,
                                               text=True, check=True).stdout
    if not out:
        raise SystemExit(f"no cells at {commit}")
    return out


def cells_state(texts):
    """What the run read: each cell file's .subckt lines, the footer, the SAE driver, K_REP."""
    subckt_lines = {}
    for stem, text in sorted(texts.items()):
        subckt_lines[stem] = [f".subckt {s.name} {' '.join(s.ports)}" for s in C.subckts(text).values()]
    sub, n, p = C.sae_driver(texts["islant_rlogic"])
    return {"subckt_lines": subckt_lines,
            "footer": any("islant_footer" in C.subckts(t) for t in texts.values()),
            "sae_driver": {"subckt": sub, "nmos": n.name, "pmos": p.name, "w_n_um": n.um("w"),
                           "w_p_um": p.um("w")},
            "k_rep": C.k_rep(texts["islant_replica"])}


def git_state():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--short", "cells"], cwd=ROOT, capture_output=True,
                               text=True).stdout.strip()
    except OSError:
        return {"head": "unknown", "cells_changed": []}
    return {"head": head, "cells_changed": dirty.splitlines()}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sizer", description=__doc__.splitlines()[0])
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--out", default=str(ROOT / "runs" / "size.md"))
    ap.add_argument("--csv", default=str(ROOT / "runs" / "size.csv"))
    ap.add_argument("--json", default=None, help="all figures (default: BUILD/size.json)")
    ap.add_argument("--build", default=str(ROOT / "build" / "size"))
    ap.add_argument("--counts", default=f"{N_LHS},{N_EI},{N_PLAIN}",
                    help="Latin hypercube, EI and plain points (make size: 40,40,80; fewer only for a smoke "
                         "run written elsewhere than runs/)")
    a = ap.parse_args(argv)
    n_lhs, n_ei, n_plain = (int(x) for x in a.counts.split(","))
    if (n_lhs, n_ei, n_plain) != (N_LHS, N_EI, N_PLAIN) and Path(a.out).resolve().parent == (ROOT / "runs").resolve():
        raise SystemExit("a run with other counts than 40, 40 and 80 is not written into runs/")

    t0 = time.time()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = []
    lock = threading.Lock()

    def log(msg):
        with lock:
            print(msg, flush=True)
            lines.append(msg)

    texts = C.read_cells(ROOT / "cells")
    state = cells_state(texts)
    go = ROOT / "build" / "ctrl" / "islant_go.sp"
    if not go.is_file():
        raise SystemExit(f"{go} is missing: run make ctrl first")
    std = pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    version = ngspice_version()
    pool = column.Pool(a.workers)
    prob = column.ColumnProblem(ROOT, a.build, pool, texts, go, std, log)
    log(f"make size: {version}, {a.workers} workers, cells of {git_state()['head'][:7]} as found at {started}; "
        f"footer {'present' if state['footer'] else 'absent (VSSA tied to VSS)'}; SAE driver "
        f"{state['sae_driver']['nmos']}/{state['sae_driver']['pmos']} in .subckt {state['sae_driver']['subckt']}")

    # two reference points, outside the searches: the first cut (the cells of 93d1afe, whose power
    # bench gave the 2.34 pJ: the energy formula's reference) and the cells as found, with their own sizes
    log(f"first cut: the cells of {FIRST_CUT} on the same deck (the energy's reference)")
    ref = column.ColumnProblem(ROOT, a.build, pool, cells_at(FIRST_CUT), go, std, log)
    first = ref.submit("first_cut", 0, space.first_cut(), 0)()
    if first["values"].get("failed"):
        raise SystemExit(f"the first cut failed: {first['values']['failed']}")
    prob.model_first_cut_pj = ref.model_first_cut_pj = first["values"]["model_energy_pj"]
    first["values"] = ref.values(first["figures"], first["sizes"])
    log(f"  first cut: {column.summary(first)}")
    found_sizes = space.sizes_of(texts)
    log(f"cells as found (point 0): {found_sizes}")
    found = prob.submit("as_found", 0, found_sizes, 0)()
    if found["values"].get("failed"):
        raise SystemExit(f"the cells as found failed: {found['values']['failed']}")
    log(f"  as found: {column.summary(found)}")

    integer = [v.integer for v in space.VARIABLES]
    result = {}

    def plain():
        log(f"plain Latin hypercube: {n_plain} points, seed {SEED_PLAIN}")
        result["lhs"] = search.lhs_search(prob.evaluator("lhs", 2), space.snap, space.DIM, n_plain, SEED_PLAIN)

    th = threading.Thread(target=plain)
    th.start()
    log(f"Kriging search: {n_lhs} Latin hypercube points (seed {SEED_KRIGING}), then {n_ei} by constrained EI")
    result["kriging"] = search.kriging_search(prob.evaluator("kriging", 1), space.snap, integer, column.CONSTRAINTS,
                                              n_lhs, n_ei, SEED_KRIGING, F.ALPHA, SEED_GP, log)
    th.join()
    pool.close()
    wall = time.time() - t0

    for name in ("kriging", "lhs"):
        for r in result[name]:
            r["record"] = prob.records[(name, r["index"])]
    failed = sum(1 for name in result for r in result[name] if r["values"].get("failed"))
    meta = {"started": started, "wall_s": wall, "workers": a.workers, "ngspice": version,
            "git": git_state(), "cells": state, "seeds": {"kriging_lhs": SEED_KRIGING, "plain_lhs": SEED_PLAIN,
                                                           "gp": SEED_GP, "ngspice": 1,
                                                           "candidates": "1000 x kriging seed + step"},
            "corners": {k: c.describe() for k, c in prob.corners.items()}, "options": prob.options,
            "groups": [[c.name for c in g] for g in prob.groups], "failed": failed}
    meta["first_cut_commit"] = FIRST_CUT
    js = a.json or str(Path(a.build) / "size.json")
    log(f"make size: {wall / 60:.1f} min; writing {a.out}, {a.csv} and {js}")
    report.write(a.out, a.csv, js, meta, first, found, result, column.CONSTRAINTS, lines)
    if failed > (n_lhs + n_ei + n_plain) / 10:
        raise SystemExit(f"{failed} points failed to simulate (listed in {a.out})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
