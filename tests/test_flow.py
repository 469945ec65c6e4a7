"""Tests of flow/report.py, the reading of the flow's reports (flow/run.sh: the kit's stock OpenROAD
flow on islant_ctrl). Inputs in tests/cases/flow_*: OpenSTA's lines in the form flow/report.tcl
writes them and the detailed router's log lines, values chosen by hand; the broken variants are
written by the tests from them.

Arrivals in flow_sta_fast.log (ns, late/early): GO rise 0.33/0.30 (fall 0.50/0.47, not the cycle's
edge), A[0] rise 0.35/0.32 fall 0.34/0.31, D[3] rise 0.31/0.28 fall 0.29/0.25, WE rise 0.37/0.34
fall 0.36/0.33. Worst skew: GO late - D[3] fall early = 0.33 - 0.25 = 80 ps; next WE rise late - GO
early = 70 ps.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
REPORT = REPO / "flow" / "report.py"
sys.path.insert(0, str(REPO / "flow"))
import report  # noqa: E402

SMALL = ["A[0]", "D[3]", "WE"]


def text(name):
    return (CASES / name).read_text()


def run(tmp_path, slow=None, fast=None, route=None):
    files = {}
    for key, name, body in (("slow", "flow_sta_slow.log", slow), ("fast", "flow_sta_fast.log", fast),
                            ("route", "flow_route.log", route)):
        files[key] = tmp_path / name
        if body is not False:
            files[key].write_text(text(name) if body is None else body)
    return subprocess.run([sys.executable, str(REPORT), "--sta-slow", str(files["slow"]),
                           "--sta-fast", str(files["fast"]), "--route-log", str(files["route"])],
                          capture_output=True, text=True)


def test_slacks_known():
    # setup: the worst (GO 0.12) listed after a better one, hold: the worst (0.08) listed first
    assert report.worst_slacks(text("flow_sta_slow.log"), "slow") == {"max": 0.12, "min": 0.08}
    assert report.worst_slacks(text("flow_sta_fast.log"), "fast") == {"max": 0.25, "min": 0.04}


@pytest.mark.parametrize("a, b", [("0.3000", "0.1200"), ("0.1200", "0.3000")])
def test_slack_worst_in_both_orders(a, b):
    body = text("flow_sta_slow.log").replace("0.4250    0.3000 (MET)", f"0.4250    {a} (MET)") \
                                    .replace("0.4800    0.1200 (MET)", f"0.4800    {b} (MET)")
    assert report.worst_slacks(body, "slow")["max"] == 0.12


def test_negative_slack_kept_negative():
    # a violated endpoint below the 'worst slack' line: its sign and value stand
    body = text("flow_sta_slow.log").replace("0.4800    0.1200 (MET)", "0.6400   -0.0400 (VIOLATED)")
    assert report.worst_slacks(body, "slow")["max"] == -0.04


def test_skew_known():
    arr = report.arrivals(text("flow_sta_fast.log"), "fast")
    assert arr[("D[3]", "fall", "min")] == 0.25 and arr[("GO", "rise", "max")] == 0.33
    assert report.output_skew_ps(arr, "fast", SMALL) == pytest.approx(80.0, abs=1e-6)


def test_skew_worst_in_both_orders():
    # WE rising late at 0.41 ns: now X after GO is the worst, 0.41 - 0.30 = 110 ps
    body = text("flow_sta_fast.log").replace("WE (output)                             0.7250    0.3700",
                                             "WE (output)                             0.7250    0.4100")
    assert body != text("flow_sta_fast.log")
    arr = report.arrivals(body, "fast")
    assert report.output_skew_ps(arr, "fast", SMALL) == pytest.approx(110.0, abs=1e-6)
    assert report.output_skew_ps(arr, "fast", ["A[0]", "D[3]"]) == pytest.approx(80.0, abs=1e-6)


def test_route_violations_last_count():
    assert report.route_violations(text("flow_route.log"), "route") == 3


def full_fast(fast=None):
    """The fast report with every output: A[1..3] and D[0..15] but D[3] copied from A[0]'s blocks."""
    fast = text("flow_sta_fast.log") if fast is None else fast
    extra = []
    for b in fast.split("== arrival ")[1:]:
        if b.startswith("A[0] "):
            for p in [f"A[{i}]" for i in (1, 2, 3)] + [f"D[{i}]" for i in range(16) if i != 3]:
                extra.append("== arrival " + b.replace("A[0]", p))
    return fast + "".join(extra)


def test_cli_known(tmp_path):
    # the whole script on a fast report holding every output
    r = run(tmp_path, fast=full_fast())
    assert r.returncode == 0, r.stderr
    figures = dict(l.split(" = ") for l in r.stdout.splitlines() if " = " in l)
    assert figures == {"setup_slack_slow_ns": "0.1200", "hold_slack_slow_ns": "0.0800",
                       "setup_slack_fast_ns": "0.2500", "hold_slack_fast_ns": "0.0400",
                       "route_violations": "3", "output_skew_ps": "80.0"}


@pytest.mark.parametrize("case, message", [
    ("missing_slow", r"cannot read .*flow_sta_slow.log"),
    ("missing_route", r"cannot read .*flow_route.log"),
    ("ports_missing", r"no arrival of A\[1\] rise max"),
    ("garbled_slack", r"cannot read worst slack max 'O.1200'"),
    ("truncated", r"0 sections '== slack min'"),
    ("no_endpoints", r"no endpoint slack under '== slack max'"),
    ("garbled_arrival", r"cannot read the arrival of WE '0.37OO'"),
    ("lost_arrival", r"0 endpoint lines for WE after '== arrival WE rise max'"),
    ("no_route_line", r"no 'Number of violations = N' line"),
    ("garbled_route", r"cannot read the violations in 'many'"),
])
def test_bad_reports_fail(tmp_path, case, message):
    slow, fast, route = None, full_fast(), None
    s = text("flow_sta_slow.log")
    if case == "missing_slow":
        slow = False
    elif case == "missing_route":
        route = False
    elif case == "ports_missing":
        fast = None  # the case file holds A[0], D[3] and WE only
    elif case == "garbled_slack":
        slow = s.replace("worst slack max 0.1200", "worst slack max O.1200")
    elif case == "truncated":
        slow = s[:s.index("== slack min")]
    elif case == "no_endpoints":
        slow = "\n".join(l for l in s.splitlines() if "(MET)" not in l or "RESET_B" in l and "2.3693" not in l)
    elif case == "garbled_arrival":
        fast = full_fast().replace("WE (output)                             0.7250    0.3700",
                                   "WE (output)                             0.7250    0.37OO")
    elif case == "lost_arrival":
        fast = full_fast().replace("WE (output)                             0.7250    0.3700    0.3550 (MET)", "")
    elif case == "no_route_line":
        route = "\n".join(l for l in text("flow_route.log").splitlines() if "Number of violations" not in l)
    elif case == "garbled_route":
        route = text("flow_route.log").replace("Number of violations = 3.", "Number of violations = many.")
    r = run(tmp_path, slow=slow, fast=fast, route=route)
    assert r.returncode != 0, f"{case} was accepted:\n{r.stdout}"
    assert r.stdout.count(" = ") == 0, "a figure was printed"
    assert re.search(message, r.stderr), r.stderr
