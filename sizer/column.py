"""The sizing problem on the column deck: a point's evaluation is the column deck at the six corner
runs (four ngspice processes, sizer/deck.py), its figures, and the values the searches see.

Values of one point (names as in runs/size.csv and build/size/size.json):
  objective            read access at ss 1.08 V 125 C (ns), WLEN at the word-line driver's input to
                       Q within 10% of its rail, the worse of the two reads (sizer/measure.py)
  works                1 if the column reads, writes and ends every cycle at all six runs, else 0
  split_lo_C, split_hi_C   the lesser and the greater split of the two reads at run C (mV), for C in
                       sf_m40 sf_125 fs_m40 fs_125
  margin_mv            least split_lo over those runs minus 4 sigma of the latch's offset
  sigma_mv             that sigma (Pelgrom, from the constant in sizer/figures.py)
  energy_pj            the macro's energy a cycle at typ (sizer/figures.py: macro_energy_pj)
Constraints: works at least 0.5, each split_lo at least 95, each split_hi at most 190, margin at
least 0, sigma at most 12 mV (strong); energy at most 3.6 pJ (normal).
"""
import itertools
import queue
import threading
import time
from concurrent.futures import Future
from pathlib import Path

from tables.ngspice import NgspiceError

from . import deck as D
from . import figures as F
from . import measure as M
from . import space
from .kriging import Constraint
from .run import run_deck

CONSTRAINTS = (
    [Constraint("works", low=0.5, strong=True)]
    + [Constraint(f"split_lo_{c}", low=F.SPLIT_MIN_MV, strong=True) for c in F.SPLIT_CORNERS]
    + [Constraint(f"split_hi_{c}", high=F.SPLIT_MAX_MV, strong=True) for c in F.SPLIT_CORNERS]
    + [Constraint("margin_mv", low=0.0, strong=True),
       Constraint("sigma_mv", high=F.SIGMA_MAX_MV, strong=True),
       Constraint("energy_pj", high=F.ENERGY_MAX_PJ, strong=False)]
)


class Pool:
    """Worker threads, each running one ngspice at a time, taking jobs by priority (lower first,
    then in order of submission), so that the Kriging search's points run first and the plain
    Latin hypercube's fill the workers while the Kriging search fits its processes."""

    def __init__(self, workers):
        self.q = queue.PriorityQueue()
        self.count = itertools.count()
        self.threads = [threading.Thread(target=self._work, daemon=True) for _ in range(workers)]
        for t in self.threads:
            t.start()

    def submit(self, priority, fn, *args):
        fut = Future()
        self.q.put((priority, next(self.count), fut, fn, args))
        return fut

    def _work(self):
        while True:
            _, _, fut, fn, args = self.q.get()
            if fn is None:
                return
            try:
                fut.set_result(fn(*args))
            except BaseException as e:  # handed to the waiting thread, which decides
                fut.set_exception(e)

    def close(self):
        for _ in self.threads:
            self.q.put((float("inf"), next(self.count), None, None, ()))


class ColumnProblem:
    def __init__(self, root, build, pool, texts, go_netlist, stdcells, log=print):
        self.root = Path(root)
        self.build = Path(build)
        self.pool = pool
        self.texts = texts
        self.go = Path(go_netlist)
        self.stdcells = Path(stdcells)
        self.corners = D.corners(self.root / "signoff" / "islant.limits.toml")
        self.groups = D.groups(self.corners)
        self.options = D.spice_options(self.root / "signoff" / "islant.toml")
        self.model_first_cut_pj = None
        self.records = {}
        self.log = log
        self.lock = threading.Lock()

    # --- one point ------------------------------------------------------------------------------
    def _group(self, folder, cells_dir, sized, group):
        t0 = time.time()
        text = D.deck(group, cells_dir, self.go, self.options, sized)
        raws, tolerated = run_deck(folder / group[0].name, text, [D.raw_name(c) for c in group], timeout=900)
        figs = {c.name: M.measure(raws[D.raw_name(c)], c.vdd, D.edges()) for c in group}
        for k, c in enumerate(group):
            figs[c.name]["singular_in_stepping"] = tolerated if k == 0 else 0
        return figs, time.time() - t0

    def submit(self, search, index, sizes, priority):
        """Start a point's runs; returns a function that waits for them and gives the record."""
        folder = self.build / search / f"p{index:03d}"
        cells_dir, subs, notes, sized = D.write_point(folder, self.texts, sizes, self.stdcells)
        futs = [self.pool.submit(priority, self._group, folder, cells_dir, sized, g) for g in self.groups]

        def wait():
            figs, seconds, failed = {}, 0.0, None
            for f in futs:
                try:
                    got, dt = f.result()
                    figs.update(got)
                    seconds += dt
                except NgspiceError as e:
                    failed = failed or str(e).splitlines()[0][:300]
            rec = {"search": search, "index": index, "sizes": sizes, "folder": str(folder),
                   "substitutions": subs, "deck": notes, "figures": figs, "seconds": seconds,
                   "values": self.values(figs, sizes, failed)}
            with self.lock:
                self.records[(search, index)] = rec
            return rec
        return wait

    def values(self, figs, sizes, failed=None):
        if failed:
            return {"failed": failed, "objective": None}
        v = {"failed": None}
        ss = figs["ss_125"]
        v["objective"] = ss.get("access_ns")
        v["works"] = float(all(f["works"] for f in figs.values()))
        for c in F.SPLIT_CORNERS:
            s = [figs[c][k] for k in ("split1_mv", "split2_mv") if k in figs[c]]
            v[f"split_lo_{c}"] = min(s) if len(s) == 2 else None
            v[f"split_hi_{c}"] = max(s) if len(s) == 2 else None
        lows = {c: v[f"split_lo_{c}"] for c in F.SPLIT_CORNERS}
        v["margin_mv"] = None if None in lows.values() else F.margin_mv(lows, sizes["w_latch_um"])
        v["sigma_mv"] = F.sigma_mv(sizes["w_latch_um"])
        t = figs["typ"]
        model = F.model_energy_pj(t["e_col_pj"], t["e_rep_pj"], t["e_tim_pj"])
        v["model_energy_pj"] = model
        v["energy_pj"] = None if self.model_first_cut_pj is None else F.macro_energy_pj(model, self.model_first_cut_pj)
        return v

    # --- the searches' evaluate functions --------------------------------------------------------
    def evaluator(self, search, priority, start=1):
        counter = itertools.count(start)

        def evaluate(points):
            waits = []
            for u in points:
                k = next(counter)
                waits.append(self.submit(search, k, space.point(u), priority))
            out = []
            for k, w in enumerate(waits):
                rec = w()
                out.append(rec["values"])
                self.log(f"  {search} point {rec['index']}: {summary(rec)}")
            return out
        return evaluate


def summary(rec):
    v = rec["values"]
    if v.get("failed"):
        return f"FAILED: {v['failed']}"
    s = rec["sizes"]
    parts = [f"K {s['k_rep']} latch {s['w_latch_um']:.3g} tail {s['w_tail_um']:.3g} "
             f"SAE P {s['w_sae_p_um']:.3g} wdrv {s['w_wdrv_um']:.3g}"]
    obj = v.get("objective")
    parts.append(f"access {obj:.4g} ns" if obj is not None else "access not measured")
    lo = [v.get(f"split_lo_{c}") for c in F.SPLIT_CORNERS]
    hi = [v.get(f"split_hi_{c}") for c in F.SPLIT_CORNERS]
    if None not in lo:
        parts.append(f"split {min(lo):.1f} to {max(hi):.1f} mV, margin {v['margin_mv']:.1f} mV")
    if v.get("energy_pj") is not None:
        parts.append(f"energy {v['energy_pj']:.3f} pJ")
    parts.append("works" if v.get("works") else "DOES NOT WORK")
    sing = sum(f.get("singular_in_stepping", 0) for f in rec["figures"].values())
    if sing:
        parts.append(f"{sing} singular-matrix warnings inside completed gmin stepping")
    parts.append(f"{rec['seconds']:.0f} s of runs")
    return ", ".join(parts)
