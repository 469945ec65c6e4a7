#!/usr/bin/env python3
"""The controller's bench `ctrl` (signoff/islant.toml): its self-checking bench around the macro's
real-number model, and its reset test, in Icarus.

    .venv/bin/python ctrl/tb/run.py [--out DIR] [--params-dir DIR] [--mode random|march]
                                    [--cycles N] [--seed N] [--only bench|reset]

1. ctrl/tb/ctrl_tb.sv with rtl/islant_ctrl.sv and model/islant_macro.sv: random reads, writes, idle
   edges and standby (or March C-), every read checked, the handshake checked (the file's header).
2. ctrl/tb/ctrl_reset_tb.sv, once with rtl/islant_ctrl.sv and once with the Yosys netlist
   build/ctrl/islant_ctrl.v (made by `make ctrl`) on the kit's cell models: unknown outputs after a
   power-up reset, a reset during a read and a reset during a write; R6's order (GO falls before any
   address bit moves).

It prints the figures as "name = value": failures (ctrl_bench), reset_unknowns (ctrl_reset, the RTL's
and the netlist's added), reset_r6_failures, and counts. All are from the real-number model with the
controller's RTL or netlist in Icarus, zero-delay logic. The model runs with its default parameters
unless --params-dir names a folder with islant_model_params.svh (make model-params writes
build/model/CORNER/). It exits non-zero when anything can't run: a missing tool or file, a stale
netlist, a compile or simulation error, a log without its results.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "ctrl" / "tb"

# Every result line the benches must print, in order of printing.
BENCH_RESULTS = ["failures", "cycles", "reads_checked", "writes", "writes_read_back", "idle_edges",
                 "standby_edges", "period_ns", "min_cycle_ns", "max_cycle_ns"]
RESET_RESULTS = ["reset_unknowns", "reset_r6_failures", "reset_go_to_a_ns"]

_RESULT = re.compile(r"^result ([a-z_0-9]+) = (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)$")

# A hang guard only (the benches end by a count of cycles): a run still going after it fails.
HANG_GUARD_S = 3600


class BenchError(Exception):
    """A simulation that could not run, or a log that does not hold its results."""


def parse_results(text, tag, required):
    """The "result NAME = VALUE" lines of a bench's log, as {NAME: float}.

    tag: the bench's prefix ("ctrl_tb" or "ctrl_reset_tb"); its "TAG: end" line must follow the
    results. Raises BenchError on a missing end line, a garbled or repeated result line, a result
    not in `required` or one of `required` missing.
    """
    if text is None or not text.strip():
        raise BenchError(f"{tag}: empty log")
    values = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if line == f"{tag}: end":
            ended = True
            continue
        if line.startswith("result"):
            if ended:
                raise BenchError(f"{tag}: result after the end line: {line!r}")
            m = _RESULT.match(line)
            if not m:
                raise BenchError(f"{tag}: garbled result line: {line!r}")
            name, value = m.group(1), float(m.group(2))
            if name in values:
                raise BenchError(f"{tag}: result {name} printed twice")
            if name not in required:
                raise BenchError(f"{tag}: unknown result {name}")
            values[name] = value
    if not ended:
        raise BenchError(f"{tag}: no '{tag}: end' line (the simulation did not finish)")
    missing = [n for n in required if n not in values]
    if missing:
        raise BenchError(f"{tag}: results missing: {', '.join(missing)}")
    return values


def combine_reset(rtl, netlist):
    """The reset figures of the RTL's run and the netlist's: unknowns and failures added, the least
    time from GO's fall to the first address move."""
    return {
        "reset_unknowns": rtl["reset_unknowns"] + netlist["reset_unknowns"],
        "reset_unknowns_rtl": rtl["reset_unknowns"],
        "reset_unknowns_netlist": netlist["reset_unknowns"],
        "reset_r6_failures": rtl["reset_r6_failures"] + netlist["reset_r6_failures"],
        "reset_go_to_a_ns": min(rtl["reset_go_to_a_ns"], netlist["reset_go_to_a_ns"]),
    }


def _fmt(value):
    return str(int(value)) if float(value).is_integer() else f"{value:.4g}"


def _run(cmd, log, cwd):
    """Runs cmd, its stdout and stderr into log; BenchError if it can't run or exits non-zero."""
    try:
        with open(log, "w") as f:
            proc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                                  timeout=HANG_GUARD_S)
    except FileNotFoundError as e:
        raise BenchError(f"cannot run {cmd[0]}: {e}") from e
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"{cmd[0]} still running after the hang guard ({HANG_GUARD_S} s): {log}") from e
    if proc.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"{' '.join(map(str, cmd[:2]))} exited {proc.returncode} (log {log}):\n"
                         + "\n".join(tail))


def simulate(name, top_file, sources, out, defines=(), incdirs=(), plusargs=()):
    """Compiles with iverilog -g2012 and runs vvp; returns the simulation's log text."""
    vvp = out / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp)]
    cmd += [f"-D{d}" for d in defines] + [f"-I{i}" for i in incdirs]
    cmd += [str(top_file)] + [str(s) for s in sources]
    _run(cmd, out / f"{name}.compile.log", out)
    log = out / f"{name}.log"
    _run(["vvp", "-n", str(vvp)] + list(plusargs), log, out)
    return log.read_text(errors="replace")


def check_inputs(paths):
    for p in paths:
        if not Path(p).is_file():
            raise BenchError(f"missing {p}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/ctrl_tb)")
    ap.add_argument("--params-dir", help="folder of islant_model_params.svh (default: the model's defaults)")
    ap.add_argument("--mode", choices=["random", "march"], default="random")
    ap.add_argument("--cycles", type=int, default=2000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--period-ns", type=float, help="clock period (default: the bench's own, 1.2 x the shortest cycle)")
    ap.add_argument("--only", choices=["bench", "reset"])
    ap.add_argument("--rtl", default=str(ROOT / "rtl" / "islant_ctrl.sv"))
    ap.add_argument("--netlist", default=str(ROOT / "build" / "ctrl" / "islant_ctrl.v"))
    ap.add_argument("--model", default=str(ROOT / "model" / "islant_macro.sv"))
    args = ap.parse_args(argv)

    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_tb").resolve()
    out.mkdir(parents=True, exist_ok=True)
    rtl, netlist, model = (Path(p).resolve() for p in (args.rtl, args.netlist, args.model))
    defines, incdirs = [], []
    if args.params_dir:
        pfile = Path(args.params_dir) / "islant_model_params.svh"
        check_inputs([pfile])
        defines.append("ISLANT_PARAMS_FILE")
        incdirs.append(str(Path(args.params_dir).resolve()))
    where = f"parameters of {args.params_dir}" if args.params_dir else "its default parameters"

    figures = {}
    try:
        check_inputs([rtl, model, TB / "ctrl_tb.sv", TB / "ctrl_reset_tb.sv"])
        if args.only != "reset":
            plus = [f"+mode={args.mode}", f"+cycles={args.cycles}", f"+seed={args.seed}"]
            if args.period_ns:
                plus.append(f"+period_ns={args.period_ns}")
            text = simulate("ctrl_tb", TB / "ctrl_tb.sv", [rtl, model], out, defines, incdirs, plus)
            for line in text.splitlines():
                if line.startswith("ctrl_tb"):
                    print(line)
            figures.update(parse_results(text, "ctrl_tb", BENCH_RESULTS))
        if args.only != "bench":
            pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            cells = pdk / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
            kit = [cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
            check_inputs([netlist] + kit)
            if netlist.stat().st_mtime < rtl.stat().st_mtime:
                raise BenchError(f"{netlist} is older than {rtl}: run `make ctrl` first")
            res = {}
            for name, sources, extra in (("rtl", [rtl], []), ("netlist", [netlist] + kit, ["GATE_LEVEL"])):
                text = simulate(f"ctrl_reset_{name}", TB / "ctrl_reset_tb.sv", sources + [model], out,
                                defines + extra, incdirs)
                for line in text.splitlines():
                    if line.startswith("ctrl_reset_tb"):
                        print(f"[{name}] {line}")
                res[name] = parse_results(text, "ctrl_reset_tb", RESET_RESULTS)
            figures.update(combine_reset(res["rtl"], res["netlist"]))
    except BenchError as e:
        print(f"ctrl/tb/run.py: error: {e}", file=sys.stderr)
        return 1

    print(f"figures from the real-number model ({model.name}, {where}) with the controller's RTL"
          + ("" if args.only == "bench" else " and its Yosys netlist on the kit's cell models")
          + " in Icarus, zero-delay logic:")
    for name, value in figures.items():
        print(f"{name} = {_fmt(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
