"""The two searches, on any problem given as an evaluate function:

  kriging_search  40 Latin hypercube points, then 40 points each chosen by the constrained expected
                  improvement of sizer/kriging.py (Tugui et al., ICECS 2012, sections III and IV)
  lhs_search      the same number of evaluations on plain Latin hypercube points (another seed)

evaluate(points) takes a list of unit-cube points and returns, for each, a dict:
  {"objective": float or None, <constraint name>: float or None, ..., "failed": str or None}
None marks a figure that could not be measured (the circuit never made the edge); "failed" a point
whose simulation did not run (its message is kept). Neither is ever a number silently: a point with
a missing figure is infeasible, and each process is fitted on the points where its own figure was
measured (the log counts those left out); the region where figures go missing is the "works"
constraint's to model. A failed point enters no process. (Imputing the worst value seen instead put
a spike among good points, which the likelihood fitted with lengths of a hundredth of the cube:
DESIGN_NOTES.md, "Sizer: the Kriging search stalled".)
"""
import math

import numpy as np
from scipy.stats import qmc

from . import kriging


CENTRES = 5     # the best feasible points around which the acquisition's candidates are also drawn


def latin_hypercube(n, dim, seed, snap):
    """n points of a Latin hypercube in [0, 1]^dim (scipy.stats.qmc.LatinHypercube, fixed seed),
    snapped onto the variables' grid."""
    return [snap(u) for u in qmc.LatinHypercube(d=dim, seed=seed).random(n)]


def feasible(values, constraints):
    if values.get("failed") or values.get("objective") is None:
        return False
    for c in constraints:
        v = values.get(c.name)
        if v is None or not c.holds(v):
            return False
    return True


def best_feasible(records, constraints):
    """The record with the least objective among the feasible ones, or None."""
    ok = [r for r in records if feasible(r["values"], constraints)]
    return min(ok, key=lambda r: r["values"]["objective"]) if ok else None


def process_data(records, names):
    """{name: (X, y)} for each figure name: the points, not failed, where it was measured; and
    {name: how many points lacked it}."""
    used = [r for r in records if not r["values"].get("failed")]
    data, missing = {}, {}
    for name in names:
        have = [r for r in used if r["values"].get(name) is not None]
        if len(have) < 2:
            raise ValueError(f"{name} was measured at {len(have)} points: no process can be fitted")
        data[name] = (np.array([r["u"] for r in have]), np.array([r["values"][name] for r in have], dtype=float))
        missing[name] = len(used) - len(have)
    return data, missing


def kriging_search(evaluate, snap, integer, constraints, n_lhs=40, n_ei=40, seed=1, alpha=0.05,
                   gp_seed=0, log=print):
    dim = len(integer)
    records = []
    pts = latin_hypercube(n_lhs, dim, seed, snap)
    for k, (u, v) in enumerate(zip(pts, evaluate(pts))):
        records.append({"index": k + 1, "phase": "lhs", "u": np.asarray(u), "values": v})
    for step in range(n_ei):
        data, missing = process_data(records, ["objective"] + [c.name for c in constraints])
        notes = [f"{n} not measured at {k}" for n, k in missing.items() if k]
        best = best_feasible(records, constraints)
        acq = kriging.Acquirer(data, constraints, None if best is None else best["values"]["objective"],
                               alpha, seed=gp_seed)
        rng = np.random.default_rng(1000 * seed + step)
        ok = sorted((r for r in records if feasible(r["values"], constraints)), key=lambda r: r["values"]["objective"])
        x, value, rule = kriging.maximise(acq, snap, integer, [r["u"] for r in records], rng,
                                          centres=[r["u"] for r in ok[:CENTRES]])
        ei, probs = acq.parts(x[None, :])
        (v,) = evaluate([x])
        rec = {"index": n_lhs + step + 1, "phase": "ei", "u": x, "values": v, "acq": value, "rule": rule,
               "best_before": None if best is None else best["values"]["objective"],
               "ei": None if ei is None else float(ei[0]),
               "p": {c.name: float(p[0]) for c, p in zip(constraints, probs)},
               "left_out": notes}
        records.append(rec)
        log(f"  EI step {step + 1}/{n_ei}: point {rec['index']} by {rule}, acquisition {value:.4g}"
            + (f", best feasible before {best['values']['objective']:.4g}" if best else ", no feasible point yet")
            + (f"; {'; '.join(notes)}" if notes else ""))
    return records


def lhs_search(evaluate, snap, dim, n=80, seed=2):
    pts = latin_hypercube(n, dim, seed, snap)
    return [{"index": k + 1, "phase": "lhs", "u": np.asarray(u), "values": v}
            for k, (u, v) in enumerate(zip(pts, evaluate(pts)))]
