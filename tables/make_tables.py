#!/usr/bin/env python3
"""make tables: gm/ID, current density, Vth, off-current and FO4 tables of sg13_lv_nmos and
sg13_lv_pmos from ngspice at the five corners of the specification.

  python tables/make_tables.py --out build/tables --docs docs

Writes, for each corner C (typ, slow_cold, fast_hot, sf_cold, fs_hot):
  OUT/idw_C.csv   ID and ID/W against VGS (W 1 and 0.15 um, eight L, |VDS| = VDD/2 and VDD)
  OUT/gmid_C.csv  gm, gm/ID, gds, gm/gds at the same points (gm = dID/dVGS, numerical derivative of
                  the DC sweep; gds by central difference of two more sweeps at VDS -/+ 10 mV)
  OUT/vth_C.csv   Vth against L by maximum-gm linear extrapolation at |VDS| = 50 mV (measure.py)
  OUT/ioff_C.csv  off current at VGS = 0, |VDS| = VDD
  OUT/fo4_C.csv   FO4 delay of an sg13g2_inv_1-sized inverter: output rise, fall, average, slews
and docs/tables_{gmid,idw,vth,fo4}.png. pmos figures are magnitudes (|VGS|, |VDS|, |ID|).
Each run is one deck in OUT/runs/NAME/ with its own .spiceinit; at most two ngspice processes at
once, one thread each. Any failed run, missing or unparsable output, or failed measurement stops
the whole command with a non-zero status before any table is written.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tables import decks, measure  # noqa: E402
from tables.ngspice import NgspiceError, ngspice_version, pdk_root, run_deck  # noqa: E402

SCRIPT = "tables/make_tables.py"
KINDS = ("idw", "gmid", "vth", "ioff", "fo4")
MAX_PROCS = 2  # the project's share of the cores (common brief)
DC_VARS = ("v(v-sweep)", "v(g)", "v(d)", "i(vd)")


class TableError(RuntimeError):
    """A run's data do not make a table (wrong bias, wrong sign, a failed measurement)."""


# ------------------------------------------------------------------ one DC run

def sweep_current(run, raw, fname, vds):
    """(VGS grid, |ID|) of one sweep of run, after checking the file holds the sweep it should."""
    _, pol = decks.DEVICES[run.device]
    npts = decks.vgs_points(run.vdd)
    missing = [v for v in DC_VARS if v not in raw]
    if missing:
        raise TableError(f"{run.name}/{fname}: variables {missing} missing")
    if raw["v(g)"].size != npts:
        raise TableError(f"{run.name}/{fname}: {raw['v(g)'].size} points, expected {npts}")
    vgs = pol * raw["v(g)"]
    grid = np.arange(npts) * decks.VGS_STEP
    if np.max(np.abs(vgs - grid)) > 1e-9:
        raise TableError(f"{run.name}/{fname}: VGS is not the 0..VDD grid")
    vd = pol * raw["v(d)"]
    if np.max(np.abs(vd - vds)) > 1e-9:
        raise TableError(f"{run.name}/{fname}: |VDS| is {vd[0]:.6g} V, expected {vds:.6g} V")
    # nmos: drain current flows out of Vd's + terminal, i(vd) < 0; pmos: into it, i(vd) > 0
    id_ = -pol * raw["i(vd)"]
    if not id_[-1] > 0:
        raise TableError(f"{run.name}/{fname}: |ID| at |VGS| = VDD is {id_[-1]:.3e} A, not positive")
    return grid, id_


def measure_dc(run, raws):
    """The table rows of one geometry at one corner."""
    sw = {fname: sweep_current(run, raws[fname], fname, vds) for fname, vds in run.sweeps()}
    out = {"run": run}
    vgs, id_lin = sw["lin.raw"]
    try:
        out["vth"] = measure.vth_max_gm(vgs, id_lin, decks.VDS_LIN)
    except measure.MeasureError as e:
        raise TableError(f"{run.name}: {e}") from e
    out["bias"] = {}
    for tag, vds in (("half", run.vdd / 2), ("full", run.vdd)):
        vgs, id_ = sw[f"{tag}.raw"]
        _, id_m = sw[f"{tag}_m.raw"]
        _, id_p = sw[f"{tag}_p.raw"]
        try:
            gm, gmid = measure.gm_and_gm_over_id(vgs, id_)
            gds = measure.gds_central(id_m, id_p, decks.DVDS)
        except measure.MeasureError as e:
            raise TableError(f"{run.name} at |VDS| = {vds:g} V: {e}") from e
        out["bias"][tag] = dict(vds=vds, vgs=vgs, id=id_, gm=gm, gmid=gmid, gds=gds)
    full = out["bias"]["full"]
    out["ioff"] = float(full["id"][0])  # VGS = 0, |VDS| = VDD
    return out


def measure_fo4(run, raws):
    raw = raws["tran.raw"]
    for v in ("time", "v(n2)", "v(n3)"):
        if v not in raw:
            raise TableError(f"{run.name}: tran.raw has no {v}")
    try:
        d = measure.inverter_delays(raw["time"], raw["v(n2)"], raw["v(n3)"], run.vdd)
    except measure.MeasureError as e:
        raise TableError(f"{run.name}: {e}") from e
    return {"run": run, "delays": d}


def do_run(run, out_dir, root):
    t0 = time.monotonic()
    if isinstance(run, decks.Fo4Run):
        raws = run_deck(out_dir / "runs" / run.name, run.deck(root), run.outputs, root=root)
        res = measure_fo4(run, raws)
    else:
        raws = run_deck(out_dir / "runs" / run.name, run.deck(root),
                        [f for f, _ in run.sweeps()], root=root)
        res = measure_dc(run, raws)
    res["seconds"] = time.monotonic() - t0
    return res


def run_all(runs, out_dir, root, procs):
    """Run every deck, at most procs at a time; stop at the first failure."""
    results = {}
    with ThreadPoolExecutor(max_workers=procs) as ex:
        futs = {ex.submit(do_run, r, out_dir, root): r for r in runs}
        for f in as_completed(futs):
            r = futs[f]
            try:
                results[r.name] = f.result()
            except (NgspiceError, TableError, measure.MeasureError) as e:
                ex.shutdown(wait=True, cancel_futures=True)
                raise TableError(f"run {r.name} failed: {e}") from e
    return results


# ------------------------------------------------------------------ CSV

def fmt(x):
    return f"{x:.6g}"


def write_csv(path, comments, columns, rows):
    """Comment lines (#), one line of column names, then rows; written whole or not at all."""
    tmp = path.with_suffix(".csv.tmp")
    with open(tmp, "w") as f:
        for c in comments:
            f.write(f"# {c}\n")
        f.write(",".join(columns) + "\n")
        for row in rows:
            if len(row) != len(columns):
                raise TableError(f"{path.name}: row of {len(row)} fields, {len(columns)} columns")
            f.write(",".join(v if isinstance(v, str) else fmt(v) for v in row) + "\n")
    tmp.replace(path)


def corner_comment(corner, version, root):
    section, vdd, temp = decks.CORNERS[corner]
    return (f"corner {corner}: {section} of {decks.model_lib(root)}, VDD {vdd:.2f} V, {temp:g} C; "
            f"{version}, schematic device (pre-layout), junctions W x {decks.DIFF_LEN_UM} um")


def write_tables(results, corners, out_dir, version, root):
    gen = f"Generated by {SCRIPT} (make tables) from {version}; do not edit."
    mag = "pmos figures are magnitudes (|VGS|, |VDS|, |ID|); source and bulk tied."
    written = []
    for c in corners:
        dc = [results[r.name] for r in decks.all_dc_runs([c])]
        cc = corner_comment(c, version, root)

        rows = []
        for res in dc:
            r = res["run"]
            for tag in ("half", "full"):
                b = res["bias"][tag]
                for k in range(b["vgs"].size):
                    rows.append([r.device, r.w_um, r.l_um, b["vds"], b["vgs"][k], b["id"][k],
                                 b["id"][k] / r.w_um * 1e6])
        p = out_dir / f"idw_{c}.csv"
        write_csv(p, [gen, cc, mag,
                      f"DC sweep of VGS 0..VDD in {decks.VGS_STEP * 1e3:g} mV steps at |VDS| = VDD/2 "
                      "and VDD, one deck a geometry; idw = ID / drawn W."],
                  ["device", "w_um", "l_um", "vds_V", "vgs_V", "id_A", "idw_uA_per_um"], rows)
        written.append(p)

        rows = []
        for res in dc:
            r = res["run"]
            for tag in ("half", "full"):
                b = res["bias"][tag]
                for k in range(b["vgs"].size):
                    gds = b["gds"][k]
                    rows.append([r.device, r.w_um, r.l_um, b["vds"], b["vgs"][k],
                                 b["id"][k] / r.w_um * 1e6, b["gm"][k], b["gmid"][k], gds,
                                 b["gm"][k] / gds if gds > 0 else "inf"])
        p = out_dir / f"gmid_{c}.csv"
        write_csv(p, [gen, cc, mag,
                      "gm = dID/dVGS by numerical derivative of the DC sweep (measure.derivative: "
                      "second-order central differences, one-sided at the ends);",
                      f"gds = (ID(VDS+{decks.DVDS * 1e3:g} mV) - ID(VDS-{decks.DVDS * 1e3:g} mV)) / "
                      f"{2 * decks.DVDS * 1e3:g} mV from two more sweeps at the same VGS points; "
                      "gm_gds = gm/gds ('inf' where gds <= 0)."],
                  ["device", "w_um", "l_um", "vds_V", "vgs_V", "idw_uA_per_um", "gm_S",
                   "gm_id_per_V", "gds_S", "gm_gds"], rows)
        written.append(p)

        rows = []
        for res in dc:
            r = res["run"]
            vth, vg, gm = res["vth"]
            rows.append([r.device, r.w_um, r.l_um, vth, vg, gm])
        p = out_dir / f"vth_{c}.csv"
        write_csv(p, [gen, cc, mag,
                      f"Vth by maximum-gm linear extrapolation at |VDS| = {decks.VDS_LIN * 1e3:g} mV: "
                      "Vth = VGS(gm max) - ID/gm (at gm max) - VDS/2 (measure.vth_max_gm);",
                      f"VGS swept 0..VDD in {decks.VGS_STEP * 1e3:g} mV steps; gm by numerical "
                      "derivative. vgs_gmmax_V and gm_max_S are the tangent point."],
                  ["device", "w_um", "l_um", "vth_V", "vgs_gmmax_V", "gm_max_S"], rows)
        written.append(p)

        rows = []
        for res in dc:
            r = res["run"]
            rows.append([r.device, r.w_um, r.l_um, r.vdd, res["ioff"], res["ioff"] / r.w_um * 1e12])
        p = out_dir / f"ioff_{c}.csv"
        write_csv(p, [gen, cc, mag,
                      "Off current: drain current at VGS = 0, |VDS| = VDD (first point of the "
                      "|VDS| = VDD sweep; includes the drain junction's leakage)."],
                  ["device", "w_um", "l_um", "vds_V", "ioff_A", "ioff_pA_per_um"], rows)
        written.append(p)

        res = results[decks.Fo4Run(c).name]
        d = res["delays"]
        section, vdd, temp = decks.CORNERS[c]
        f4 = decks.Fo4Run
        p = out_dir / f"fo4_{c}.csv"
        write_csv(p, [gen, cc,
                      f"FO4: inverter of sg13_lv devices L {f4.L_UM} um, NMOS W {f4.WN_UM} um, PMOS W "
                      f"{f4.WP_UM} um (as sg13g2_inv_1), with junction areas, no wire load;",
                      "it drives four copies of itself (each loaded likewise) and is driven by two such "
                      "stages from a 20 ps PWL edge;",
                      "tp_rise_ps: input falls, output rises (tpLH); tp_fall_ps: input rises, output "
                      "falls (tpHL); 50%-50%; tp_avg_ps their mean; tr/tf: output 10%-90%."],
                  ["corner", "model", "vdd_V", "temp_C", "tp_rise_ps", "tp_fall_ps", "tp_avg_ps",
                   "tr_out_ps", "tf_out_ps"],
                  [[c, section, vdd, temp, d["tp_rise"] * 1e12, d["tp_fall"] * 1e12,
                    d["tp_avg"] * 1e12, d["tr_out"] * 1e12, d["tf_out"] * 1e12]])
        written.append(p)
    return written


# ------------------------------------------------------------------ summary figures

def gmid_at_idw(res, tag, idw_target):
    """gm/ID at a given ID/W (uA/um) on the rising part of the sweep (above its least current)."""
    b = res["bias"][tag]
    idw = b["id"] / res["run"].w_um * 1e6
    k0 = int(np.argmin(idw))
    x, y = idw[k0:], b["gmid"][k0:]
    if not np.all(np.diff(x) > 0):
        raise TableError(f"{res['run'].name}: ID/W not increasing in VGS above its minimum")
    return measure.at_value(x, y, idw_target)


def summary_lines(results, corners):
    out = []
    if "typ" in corners:
        for dev in decks.DEVICES:
            for l in (0.13, 1.0):
                res = results[decks.DcRun(dev, 1.0, l, "typ").name]
                out.append(f"typ {dev} W=1 L={l:g}: gm/ID at ID/W = 10 uA/um, |VDS| = VDD/2: "
                           f"{gmid_at_idw(res, 'half', 10.0):.2f} /V")
            for l in (0.13, 3.0):
                res = results[decks.DcRun(dev, 0.15, l, "typ").name]
                out.append(f"typ {dev} W=0.15 L={l:g}: Vth (max-gm, 50 mV) {res['vth'][0] * 1e3:.0f} mV, "
                           f"Ioff {res['ioff'] * 1e12:.3g} pA")
    for c in corners:
        d = results[decks.Fo4Run(c).name]["delays"]
        out.append(f"FO4 {c}: rise {d['tp_rise'] * 1e12:.1f} ps, fall {d['tp_fall'] * 1e12:.1f} ps, "
                   f"average {d['tp_avg'] * 1e12:.1f} ps")
    return out


# ------------------------------------------------------------------ main

def clean_outputs(out_dir):
    """Remove this command's earlier outputs, so a failed run leaves no old table standing."""
    import shutil
    if (out_dir / "runs").exists():
        shutil.rmtree(out_dir / "runs")
    for kind in KINDS:
        for p in out_dir.glob(f"{kind}_*.csv"):
            p.unlink()
    for p in list(out_dir.glob("*.csv.tmp")) + [out_dir / "summary.txt"]:
        if p.exists():
            p.unlink()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, required=True, help="folder of the CSV tables and runs/")
    ap.add_argument("--docs", type=Path, required=True, help="folder of the PNG plots")
    ap.add_argument("--procs", type=int, default=MAX_PROCS, help="ngspice processes at once (1 or 2)")
    ap.add_argument("--corners", default=",".join(decks.CORNERS),
                    help="comma-separated corners (default all five; plots need all five)")
    args = ap.parse_args(argv)

    t_start = time.monotonic()
    try:
        if not 1 <= args.procs <= MAX_PROCS:
            raise TableError(f"--procs must be 1 or {MAX_PROCS}")
        corners = [c.strip() for c in args.corners.split(",") if c.strip()]
        bad = [c for c in corners if c not in decks.CORNERS]
        if bad or not corners:
            raise TableError(f"unknown corners {bad}; known: {list(decks.CORNERS)}")
        root = pdk_root()
        lib = decks.model_lib(root)
        if not lib.is_file():
            raise TableError(f"model library not found: {lib} (PDK_ROOT={root})")
        version = ngspice_version()
        out_dir = args.out.resolve()
        out_dir.mkdir(parents=True, exist_ok=True)
        clean_outputs(out_dir)

        runs = [decks.Fo4Run(c) for c in corners] + decks.all_dc_runs(corners)
        print(f"make tables: {len(runs)} ngspice runs ({version}, {args.procs} at once) in {out_dir / 'runs'}",
              flush=True)
        results = run_all(runs, out_dir, root, args.procs)
        t_sim = time.monotonic() - t_start

        written = write_tables(results, corners, out_dir, version, root)
        summary = summary_lines(results, corners)
        if set(corners) == set(decks.CORNERS):
            from tables import plots
            args.docs.mkdir(parents=True, exist_ok=True)
            written += plots.make_all(results, args.docs, version)
        else:
            print("make tables: not all five corners run, so no plots written")
        wall = time.monotonic() - t_start
        busy = sum(r["seconds"] for r in results.values())
        summary.append(f"wall time {wall:.1f} s ({t_sim:.1f} s of runs; {busy:.1f} s of ngspice runs summed, "
                       f"{args.procs} at once)")
        (out_dir / "summary.txt").write_text(
            f"# Generated by {SCRIPT} (make tables) from {version}; do not edit.\n"
            + "\n".join(summary) + "\n")
    except (TableError, NgspiceError, measure.MeasureError) as e:
        print(f"make tables: FAILED: {e}", file=sys.stderr)
        return 1
    for p in written:
        print(f"  wrote {p}")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
