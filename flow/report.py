#!/usr/bin/env python3
"""The flow's figures of islant_ctrl from the reports of flow/run.sh (the kit's stock OpenROAD flow):

    report.py --sta-slow STA_SLOW.log --sta-fast STA_FAST.log --route-log 5_2_route.log

Prints, as "name = number" (all from the routed design with its extracted parasitics; signoff's
bench flow names them flow.NAME):
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
      OpenSTA's "worst slack max" and "worst slack min" of each corner's log (flow/report.tcl, one
      Liberty corner loaded at a time, the SDC's 5% derate);
  route_violations
      the last "Number of violations = N" of the detailed router's log (TritonRoute, DRT-0199);
  output_skew_ps
      at the fast corner, the largest difference between the arrival of A, D or WE (each bit, rising
      and falling) and the arrival of GO's rising edge, the edge that starts the macro's cycle, taken
      both ways across on-chip variation: max(late X - early GO, late GO - early X), late and early
      being OpenSTA's max and min paths with the 5% derate.
Exits 1 with a message, and prints no figure, if a log is missing or a figure can't be read.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as e:
        raise ReportError(f"cannot read {path}: {e}")


ROW = re.compile(r"^(\S+) \(([^)]*)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$", re.M)


def sections(text: str, src: str, head: str) -> list[tuple[re.Match, str]]:
    """Each '== HEAD ...' marker line of flow/report.tcl with the text up to the next marker."""
    marks = list(re.finditer(r"^== .*$", text, re.M))
    out = []
    for i, m in enumerate(marks):
        hm = re.fullmatch(head, m.group(0).strip())
        if hm:
            out.append((hm, text[m.end():marks[i + 1].start() if i + 1 < len(marks) else len(text)]))
    return out


def number(text: str, src: str, what: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{src}: cannot read {what} '{text}'")


def worst_slacks(text: str, src: str) -> dict[str, float]:
    """{'max': setup ns, 'min': hold ns}: the least of OpenSTA's 'worst slack' line and the slacks of
    the endpoint tables (report_checks -format end, every path group) in the section '== slack max'
    or '== slack min'; each section once, with its line and at least one endpoint."""
    out = {}
    for delay in ("max", "min"):
        found = sections(text, src, rf"== slack {delay}")
        if len(found) != 1:
            raise ReportError(f"{src}: {len(found)} sections '== slack {delay}' (one expected)")
        body = found[0][1]
        lines = re.findall(rf"^worst slack {delay} (\S+)\s*$", body, re.M)
        if len(lines) != 1:
            raise ReportError(f"{src}: {len(lines)} lines 'worst slack {delay}' (one expected)")
        rows = [number(r.group(5), src, f"the slack of {r.group(1)}") for r in ROW.finditer(body)]
        if not rows:
            raise ReportError(f"{src}: no endpoint slack under '== slack {delay}'")
        out[delay] = min([number(lines[0], src, f"worst slack {delay}")] + rows)
    return out


def arrivals(text: str, src: str) -> dict[tuple[str, str, str], float]:
    """(port, rise|fall, max|min) -> arrival in ns: the 'Actual Delay' of the port's endpoint line in
    the report that follows each '== arrival PORT EDGE DELAY' marker of flow/report.tcl."""
    out: dict[tuple[str, str, str], float] = {}
    for m, body in sections(text, src, r"== arrival (\S+) (rise|fall) (max|min)"):
        port = m.group(1)
        rows = [r for r in ROW.finditer(body) if r.group(1) == port and r.group(2) == "output"]
        if len(rows) != 1:
            raise ReportError(f"{src}: {len(rows)} endpoint lines for {port} after '{m.group(0)}'")
        key = (port, m.group(2), m.group(3))
        if key in out:
            raise ReportError(f"{src}: arrival {' '.join(key)} reported twice")
        out[key] = number(rows[0].group(4), src, f"the arrival of {port}")
    return out


OUTPUTS = [f"A[{i}]" for i in range(4)] + [f"D[{i}]" for i in range(16)] + ["WE"]


def output_skew_ps(arr: dict, src: str, ports: list[str] = OUTPUTS) -> float:
    """Largest |arrival(X) - arrival(GO rising)| over X in ports (A, D, WE), both edges of X, across
    late and early paths; every one of them must have been reported."""
    for d in ("max", "min"):
        if ("GO", "rise", d) not in arr:
            raise ReportError(f"{src}: no arrival of GO rise {d}")
    worst = None
    for p in ports:
        for e in ("rise", "fall"):
            for d in ("max", "min"):
                if (p, e, d) not in arr:
                    raise ReportError(f"{src}: no arrival of {p} {e} {d}")
            skew = max(arr[(p, e, "max")] - arr[("GO", "rise", "min")],
                       arr[("GO", "rise", "max")] - arr[(p, e, "min")])
            worst = skew if worst is None else max(worst, skew)
    return worst * 1000.0


def route_violations(text: str, src: str) -> int:
    found = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, re.M)
    if not found:
        raise ReportError(f"{src}: no 'Number of violations = N' line (did detailed routing run?)")
    try:
        return int(found[-1])
    except ValueError:
        raise ReportError(f"{src}: cannot read the violations in '{found[-1]}'")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sta-slow", type=Path, required=True)
    ap.add_argument("--sta-fast", type=Path, required=True)
    ap.add_argument("--route-log", type=Path, required=True)
    args = ap.parse_args(argv)
    try:
        slow = worst_slacks(read(args.sta_slow), str(args.sta_slow))
        fast_text = read(args.sta_fast)
        fast = worst_slacks(fast_text, str(args.sta_fast))
        skew = output_skew_ps(arrivals(fast_text, str(args.sta_fast)), str(args.sta_fast))
        viol = route_violations(read(args.route_log), str(args.route_log))
    except ReportError as e:
        print(f"report.py: error: {e}", file=sys.stderr)
        return 1
    print("figures of the controller's routed layout from the kit's stock OpenROAD flow, with its extracted "
          "parasitics (OpenRCX), in OpenSTA one Liberty corner at a time (slow: ss 1.08 V 125 C, fast: ff "
          "1.32 V -40 C), 5% derate; signoff names them flow.NAME")
    print(f"setup_slack_slow_ns = {slow['max']:.4f}")
    print(f"hold_slack_slow_ns = {slow['min']:.4f}")
    print(f"setup_slack_fast_ns = {fast['max']:.4f}")
    print(f"hold_slack_fast_ns = {fast['min']:.4f}")
    print(f"route_violations = {viol}")
    print(f"output_skew_ps = {skew:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
