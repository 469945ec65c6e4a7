"""The delay-chain comparison (issue 8, part 8): the same critical read with the replica's trip replaced
by a chain of the kit's inverters, beside the replica's own read, at the five corners, both ends of
the temperature range and the crossings beyond them.

    make delay-chain          (python delay_chain/run.py --jobs 3)

What differs, and nothing else: in the replica design (cells/islant_rlogic.sp) the sense-enable path
starts at RBL's trip inverter, so SAE fires when the K_REP forced cells have pulled RBL to V_trip.
In the chain design the trip inverter's output TRIP comes from a chain of 2 * STAGES sg13g2_inv_1
cells started by the far end of the replica wordline RWL (the same edge that opens the replica
column and the critical row), each stage loaded by LOAD more sg13g2_inv_1 gates; the rest (the write
gating, the SAE driver, DONE and the write extension) is islant_rlogic's own, so DONE, precharge and
the write window follow the chain as they follow the replica. RBL, its column and its precharge
stay, unused, so the two designs carry the same loads. The chain starts at RWL rather than at the
clock: it keeps the dummy wordline's tracking of the wordline's own delay, which a chain from the
clock would not, so the comparison shows the replica column's tracking of the cell current alone.

The chain's length is chosen at typ (tt, 1.2 V, 25 C, nominal devices) to give the replica's split
there (--size runs the candidate lengths; STAGES below is its pick, runs/delay_chain.md).

This script writes the chain design's netlists into build/delay_chain/ from the product's own files
by fixed substitutions (each must match exactly once, or it stops), so the two designs cannot drift:
  islant_rlogic_chain.sp   cells/islant_rlogic.sp with the trip inverter replaced by the chain
  islant_periph_chain.sp   cells/islant_periph.sp instantiating it
  islant_crit_chain.sp     benches/islant_crit_ext.sp (the critical deck from the extraction) on it
  read_chain.sp            benches/read.sp on that critical deck
  chain.toml               signoff/islant.toml plus the bench read_chain and the crossings' corners
Each run is one `signoff sim` (mismatch off, --samples 0); the figures are read from the lines that
signoff prints (benches/measure.py read's figures). It judges nothing: runs/delay_chain.md (a
generated file: edit this script) records each run's command and figures, failures too. A run that
could not start or printed no figure line is recorded as such and makes the script exit non-zero.
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "delay_chain"

# The chain: 2 * STAGES inverters (an even count: TRIP rises as RWL rises, as the replica's TRIP rises
# as RBL falls), each driving the next and LOAD more inverter gates (fan-out LOAD + 1).
STAGES = 4
LOAD = 3
# Trim: the first EXTRA stages carry one more load gate each (about a quarter of a stage's delay each).
EXTRA = 3

# name -> (what it is, corner, --at, own corner or None). Each is one `signoff sim` per design (the two
# benches here feed no row, so each runs at its corner's own temperature unless --at says otherwise);
# the five corners run at both ends of the temperature range (-40 and 125 C), a line each. typ at 25 C is where the chain is sized; the crossings beyond the corners are those
# of the specification ("The check", last paragraph; the definitions of crossings/run.py): ff at
# 1.08 V, and the wires at bcs with slow devices and at wcs with fast ones. ss 1.08 V 125 C, ff 1.32 V
# -40 C, sf at 125 C and fs at -40 C are the corners' other temperatures, in the five corners' runs.
CASES = {
    "typ_25c": ("tt, 1.20 V, 25 C (the chain's sizing point)", "typ", "temp=25", None),
    "typ": ("tt, 1.20 V", "typ", "temp=-40,125", None),
    "slow_cold": ("ss, 1.08 V", "slow_cold", "temp=-40,125", None),
    "fast_hot": ("ff, 1.32 V", "fast_hot", "temp=-40,125", None),
    "sf_cold": ("sf, 1.08 V", "sf_cold", "temp=-40,125", None),
    "fs_hot": ("fs, 1.08 V", "fs_hot", "temp=-40,125", None),
    "ff_1v08": ("ff, 1.08 V, 125 C (fast and hot at low supply)", "fast_hot", "vdd=1.08", None),
    "ss_wires_bcs": ("ss, 1.08 V, wires at bcs (slow devices, light fast wires)", "ss_wires_bcs", None,
                     dict(process="ss", vdd=1.08, temp=-40, res="bcs", cap="bcs", hbt="wcs")),
    "ff_wires_wcs": ("ff, 1.32 V, wires at wcs (fast devices, heavy slow wires)", "ff_wires_wcs", None,
                     dict(process="ff", vdd=1.32, temp=125, res="wcs", cap="wcs", hbt="bcs")),
}

FIGURE = re.compile(r"^(read_replica|read_chain) (\S+.*?): (.*)$")
KEYS = ["split_mv", "t_access_ns", "t_wl_sae_ns", "t_go_wl_ns", "t_sae_q_ns", "untracked_mv", "errors"]


def substitute(text, pairs, what):
    """Each (old, new) must occur exactly once in text."""
    for old, new in pairs:
        count = text.count(old)
        if count != 1:
            raise SystemExit(f"delay_chain: {what}: {old!r} occurs {count} times, not once")
        text = text.replace(old, new)
    return text


def chain_lines(stages, load, extra=0):
    lines = [f"* the chain: {2 * stages} sg13g2_inv_1 from RWL_FAR to TRIP, each with {load} more "
             f"sg13g2_inv_1 gates as load (the first {extra} with {load + 1})"]
    node = "RWL_FAR"
    for k in range(2 * stages):
        out = "TRIP" if k == 2 * stages - 1 else f"C{k + 1}"
        lines.append(f"XC{k + 1} {out} {node} VDD VSS sg13g2_inv_1")
        if out != "TRIP":
            lines += [f"XL{k + 1}_{j} L{k + 1}_{j} {out} VDD VSS sg13g2_inv_1"
                      for j in range(load + (1 if k < extra else 0))]
        node = out
    return lines


def strip_comments(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("*")) + "\n"


def write_netlists(stages, load, folder, ctrl=None, extra=EXTRA):
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* GENERATED by delay_chain/run.py from the product's netlists; edit that, not this file.",
              f"* The delay-chain design of the comparison: {2 * stages} inverters, fan-out {load + 1} "
              f"({load + 2} on the first {extra})."]
    rlogic = strip_comments((ROOT / "cells" / "islant_rlogic.sp").read_text())
    rlogic = substitute(rlogic, [
        (".subckt islant_sae RBL WE TRIP SAE VDD VSS", ".subckt islant_sae_chain WE TRIP SAE VDD VSS"),
        (".ends islant_sae\n", ".ends islant_sae_chain\n"),
        (".subckt islant_rlogic RBL PRE_N WE SAE DONE VDD VSS",
         ".subckt islant_rlogic_chain RBL RWL_FAR PRE_N WE SAE DONE VDD VSS\n" + "\n".join(chain_lines(stages, load, extra))),
        ("XSAE RBL WE TRIP SAE VDD VSS islant_sae", "XSAE WE TRIP SAE VDD VSS islant_sae_chain"),
        (".ends islant_rlogic\n", ".ends islant_rlogic_chain\n"),
    ], "cells/islant_rlogic.sp")
    trip = [line for line in rlogic.splitlines() if line.startswith(("XTN ", "XTP "))]
    if len(trip) != 2:
        raise SystemExit(f"delay_chain: cells/islant_rlogic.sp: {len(trip)} trip inverter devices, not 2")
    rlogic = "\n".join(line for line in rlogic.splitlines() if line not in trip) + "\n"
    (folder / "islant_rlogic_chain.sp").write_text("\n".join(header) + "\n" + rlogic)

    cells = ROOT / "cells"
    periph = (cells / "islant_periph.sp").read_text()
    periph = substitute(periph, [
        (".include islant_rlogic.sp", f".include {folder / 'islant_rlogic_chain.sp'}"),
        (".subckt islant_periph ", ".subckt islant_periph_chain "),
        (".ends islant_periph", ".ends islant_periph_chain"),
        ("XRL RBL PRE_N WE SAE DONE VDD VSS islant_rlogic", "XRL RBL RWL_FAR PRE_N WE SAE DONE VDD VSS islant_rlogic_chain"),
    ], "cells/islant_periph.sp")
    periph = re.sub(r"^\.include (islant_\w+\.sp)$", lambda m: f".include {cells / m.group(1)}", periph, flags=re.M)
    (folder / "islant_periph_chain.sp").write_text("\n".join(header) + "\n" + periph)

    crit = (ROOT / "benches" / "islant_crit_ext.sp").read_text()
    crit = substitute(crit, [
        (".include ../build/crit/islant_critcore_ext.sp", f".include {ROOT / 'build' / 'crit' / 'islant_critcore_ext.sp'}"),
        (".include ../cells/islant_periph.sp", f".include {folder / 'islant_periph_chain.sp'}"),
        ("+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSSA VSS islant_periph\n",
         "+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSSA VSS islant_periph_chain\n"),
    ], "benches/islant_crit_ext.sp")
    (folder / "islant_crit_chain.sp").write_text("\n".join(header) + "\n" + crit)

    benches = ROOT / "benches"
    read = (benches / "read.sp").read_text()
    title, rest = read.split("\n", 1)
    # the read bench's operating-point guesses without the controller's: its nodes are named by Yosys
    # and move with every change of the RTL or the build; the macro's guesses are what its start needs
    guesses = (benches / "nodeset" / "read.sp").read_text().splitlines()
    (folder / "nodeset_read.sp").write_text("\n".join(g for g in guesses if "(xctrl." not in g) + "\n")
    for design, crit_file in (("replica", ROOT / "benches" / "islant_crit_ext.sp"), ("chain", folder / "islant_crit_chain.sp")):
        deck = substitute(rest, [(".include islant_crit_ext.sp", f".include {crit_file}")], "benches/read.sp")
        deck = re.sub(r"^\.include \.\./(\S+)$", lambda m: f".include {ROOT / m.group(1)}", deck, flags=re.M)
        deck = substitute(deck, [(".include nodeset/read.sp", f".include {folder / 'nodeset_read.sp'}")], "benches/read.sp")
        deck = re.sub(r"^\.include (stim/\S+)$", lambda m: f".include {benches / m.group(1)}", deck, flags=re.M)
        if ctrl:
            deck = deck.replace(f".include {ROOT / 'build' / 'ctrl'}/", f".include {Path(ctrl).resolve()}/")
        relative = re.findall(r"^\.include (?!/)(\S+)$", deck, flags=re.M)
        if relative:
            raise SystemExit(f"delay_chain: benches/read.sp: includes left relative: {relative}")
        (folder / f"read_{design}.sp").write_text(
            f"* read_{design}: benches/read.sp on the {design} design (GENERATED by delay_chain/run.py)\n"
            + "* " + title.lstrip("* ") + "\n" + deck)

    config = ['# GENERATED by delay_chain/run.py: signoff/islant.toml with the delay-chain bench and the',
              '# crossings\' own corners; not a configuration of CI (it is not under signoff/).',
              'include = "signoff/islant.toml"', "",
              "[[bench]]", 'name = "read_replica"', f'deck = "{(folder / "read_replica.sp").relative_to(ROOT)}"',
              'post = ".venv/bin/python benches/measure.py read"', "",
              "[[bench]]", 'name = "read_chain"', f'deck = "{(folder / "read_chain.sp").relative_to(ROOT)}"',
              'post = ".venv/bin/python benches/measure.py read"']
    for name, (_, _, _, own) in CASES.items():
        if own:
            config += ["", "[[corner]]", f'name = "{name}"']
            config += [f"{key} = {value!r}".replace("'", '"') for key, value in own.items()]
    (folder / "chain.toml").write_text("\n".join(config) + "\n")
    return (folder / "chain.toml").relative_to(ROOT)


def parse_figures(line):
    """'read typ temp=-40.0: a=1, b=2.5' -> ('read', 'typ temp=-40.0', {'a': 1.0, 'b': 2.5})."""
    match = FIGURE.match(line.strip())
    if not match:
        return None
    values = {}
    if "ngspice" in match.group(3) or "see build/" in match.group(3):
        return match.group(1), match.group(2), None     # signoff's report of a failed run
    for item in match.group(3).split(", "):
        key, sep, value = item.partition("=")
        if not sep:
            raise ValueError(f"unparsed figure {item!r} in {line!r}")
        values[key.strip()] = float(value)
    return match.group(1), match.group(2), values


def run_one(config, case, bench, timeout, tag=""):
    _, corner, at, _ = CASES[case]
    out = OUT / "signoff" / f"{case}.{bench}{tag}"
    command = ["signoff", "sim", str(config), bench, "-j", "2", "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT))]
    if at:
        command += ["--at", at]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
        output, code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired:
        output, code = f"timed out after {timeout} s", -1
    seconds = time.monotonic() - start
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    (OUT / "logs" / f"{case}.{bench}{tag}.log").write_text(output)
    figures = {}
    for line in output.splitlines():
        parsed = parse_figures(line)
        if parsed and parsed[0] == bench:
            figures[parsed[1]] = parsed[2]
    good = code == 0 and bool(figures) and all(f is not None and all(k in f for k in KEYS) for f in figures.values())
    figures = {where: f for where, f in figures.items() if f is not None}
    return dict(case=case, bench=bench, command=" ".join(command), seconds=seconds, code=code,
                figures=figures, good=good, tail=[l for l in output.splitlines() if l.strip()][-3:])


def table_rows(results):
    """One row for each place (corner, temperature, supply) that either design printed: the replica's
    figures beside the chain's."""
    by = {(r["case"], r["bench"]): r for r in results}
    rows = []
    for case, (what, _, _, _) in CASES.items():
        rep, chn = by.get((case, "read_replica")), by.get((case, "read_chain"))
        if rep is None and chn is None:
            continue
        places = list(dict.fromkeys(list((rep or {}).get("figures", {})) + list((chn or {}).get("figures", {}))))
        if not places:
            places = ["(no figures)"]
        for where in places:
            def cell(r, key, fmt):
                if r is None:
                    return "not run"
                if not r["good"] or where not in r["figures"]:
                    return "FAILED"
                return fmt.format(r["figures"][where][key])
            rows.append(f"| {where} | {what} | {cell(rep, 'split_mv', '{:.1f}')} | {cell(chn, 'split_mv', '{:.1f}')} | "
                        f"{cell(rep, 't_access_ns', '{:.3f}')} | {cell(chn, 't_access_ns', '{:.3f}')} | "
                        f"{cell(rep, 't_wl_sae_ns', '{:.3f}')} | {cell(chn, 't_wl_sae_ns', '{:.3f}')} | "
                        f"{cell(rep, 'errors', '{:.0f}')} | {cell(chn, 'errors', '{:.0f}')} |")
    return rows


def write_record(results, wall, path, stages, load, sizing):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = ["# Delay chain against replica: the critical read at the corners and crossings", "",
           "Generated by `make delay-chain` (delay_chain/run.py); edit the script, not this file.",
           f"Run of {now}, {wall / 60:.1f} minutes of wall time. Both designs run benches/read.sp on the",
           "critical deck generated from the drawn core's extraction (extracted core, schematic periphery),",
           "nominal devices (mismatch off). The chain design differs only in its trip: TRIP comes from",
           f"{2 * stages} sg13g2_inv_1 in a chain (fan-out {load + 1}, the first {EXTRA} fan-out {load + 2}) started by the",
           "replica wordline's far end,",
           "in place of RBL's trip inverter (delay_chain/run.py's docstring). Split: the critical column's",
           "split at SAE, mV; access: CLK at the controller to the slower Q edge, ns; WL-SAE: the wordline's",
           "rise to SAE's, ns; errors: bits wrong at the next CLK edge (within 10% of the rail, R10).", ""]
    out += ["## Sizing at typ (tt, 1.2 V, 25 C, nominal devices)", ""]
    out += (sizing or ["No sizing run is recorded in build/delay_chain/sizing.md (python delay_chain/run.py --size ...)."]) + [""]
    out += ["## Figures", "",
            "| where | case | split, replica | split, chain | access, replica | access, chain | "
            "WL-SAE, replica | WL-SAE, chain | errors, replica | errors, chain |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    out += table_rows(results) + ["", "## Runs", ""]
    for r in results:
        state = "ran" if r["good"] else "FAILED TO RUN OR GAVE NO VALUE"
        out += [f"- {r['case']} {r['bench']} ({state}, {r['seconds']:.0f} s): `{r['command']}`"]
        if not r["good"]:
            out += ["  " + line for line in r["tail"]]
    path.write_text("\n".join(out) + "\n")


def write_csv(results, path):
    """The figures as a table for docs/plots.py: design, case, where, then KEYS (failed runs left out;
    the .md record lists them)."""
    lines = ["# GENERATED by delay_chain/run.py with runs/delay_chain.md; edit the script, not this file.",
             ",".join(["design", "case", "where"] + KEYS)]
    for r in results:
        design = "replica" if r["bench"] == "read_replica" else "chain"
        for where, f in r["figures"].items():
            lines.append(",".join([design, r["case"], where] + [f"{f[k]:.6g}" for k in KEYS]))
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", nargs="*", help="case names (default: all)")
    parser.add_argument("--size", nargs="*", type=int,
                        help="candidate EXTRA trims at typ 25 C only (of 2 * --stages inverters)")
    parser.add_argument("--stages", type=int, default=STAGES)
    parser.add_argument("--timeout", type=int, default=3600)
    parser.add_argument("--out", default=str(ROOT / "runs" / "delay_chain.md"))
    parser.add_argument("--netlists-only", action="store_true")
    parser.add_argument("--ctrl", help="a folder with islant_ctrl.sp to use in place of build/ctrl's")
    args = parser.parse_args(argv)
    if not (ROOT / "build" / "crit" / "islant_critcore_ext.sp").exists():
        print("delay_chain: build/crit/islant_critcore_ext.sp is missing: run make crit", file=sys.stderr)
        return 1
    start = time.monotonic()
    if args.size is not None:
        runs = [(extra, write_netlists(args.stages, LOAD, OUT / f"size_{extra}", args.ctrl, extra)) for extra in args.size]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_one, config, "typ_25c", "read_chain", args.timeout, f".extra{extra}"): extra
                       for extra, config in runs}
            futures[pool.submit(run_one, write_netlists(args.stages, LOAD, OUT, args.ctrl), "typ_25c", "read_replica",
                                args.timeout)] = None
            done = {futures[f]: f.result() for f in concurrent.futures.as_completed(futures)}
        lines = []
        for extra in [None] + list(args.size):
            r = done[extra]
            split = [f["split_mv"] for f in r["figures"].values()]
            name = "replica" if extra is None else f"{2 * args.stages} inverters, {extra} extra loads"
            print(f"delay_chain: size: {name}: split {split} mV ({'ran' if r['good'] else 'FAILED'}, {r['seconds']:.0f} s)")
            lines.append(f"| {name} | {', '.join(f'{v:.1f}' for v in split) or 'FAILED'} |")
        now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        (OUT / "sizing.md").write_text(f"Sizing run of {now}: `python delay_chain/run.py --size "
                                       f"{' '.join(map(str, args.size))}` (--stages {args.stages}, LOAD {LOAD}).\n\n"
                                       "| design | split at SAE, mV |\n|---|---|\n" + "\n".join(lines) + "\n")
        return 0 if all(r["good"] for r in done.values()) else 1
    config = write_netlists(args.stages, LOAD, OUT, args.ctrl)
    if args.netlists_only:
        print(f"delay_chain: wrote {config} and the chain design's netlists in {OUT}")
        return 0
    cases = args.only or list(CASES)
    unknown = [c for c in cases if c not in CASES]
    if unknown:
        parser.error(f"unknown case {unknown}; known: {', '.join(CASES)}")
    jobs = [(c, b) for c in cases for b in ("read_replica", "read_chain")]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, config, c, b, args.timeout) for c, b in jobs]
        for future in concurrent.futures.as_completed(futures):
            r = future.result()
            results.append(r)
            print(f"delay_chain: {r['case']} {r['bench']}: {'ran' if r['good'] else 'FAILED'} in {r['seconds']:.0f} s",
                  flush=True)
    order = {job: k for k, job in enumerate(jobs)}
    results.sort(key=lambda r: order[(r["case"], r["bench"])])
    sizing = (OUT / "sizing.md").read_text().splitlines() if (OUT / "sizing.md").exists() else []
    write_record(results, time.monotonic() - start, Path(args.out), args.stages, LOAD, sizing)
    write_csv(results, Path(args.out).with_suffix(".csv"))
    failed = [r for r in results if not r["good"]]
    print(f"delay_chain: wrote {args.out}; {len(results) - len(failed)} of {len(results)} runs gave figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
