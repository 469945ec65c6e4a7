"""benches/nodeset.py: the benches' operating-point guesses. Known answers for the values it writes,
its log judgement, and the committed files' digests (a stale copy fails: run make nodeset)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import nodeset  # noqa: E402
from tables.ngspice import NgspiceError, read_raw_ascii  # noqa: E402

DIGEST = re.compile(r"^\* inputs sha256 ([0-9a-f]{64})$", re.MULTILINE)


@pytest.mark.parametrize("bench", nodeset.BENCHES)
def test_committed_nodeset_is_current(bench):
    path = ROOT / "benches" / "nodeset" / f"{bench}.sp"
    assert path.is_file(), f"{path} missing (run make nodeset)"
    found = DIGEST.search(path.read_text())
    assert found, f"{path}: no inputs digest in its header"
    assert found.group(1) == nodeset.digest(bench), f"{path} is stale (run make nodeset)"


@pytest.mark.parametrize("bench", nodeset.BENCHES)
def test_each_bench_deck_includes_its_nodeset(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert re.search(rf"^\.include nodeset/{bench}\.sp$", text, re.MULTILINE)


def test_node_values_take_the_first_point_of_circuit_nodes_only():
    raw = {"_header": {}, "time": np.array([0.0, 1e-12]),
           "v(xcrit.sae)": np.array([0.25, 0.9]), "v(q0)": np.array([1.1, 0.0]),
           "v(n.xqf0.xn1.nsg13_lv_nmos#gp)": np.array([0.3, 0.3]), "i(vddm)": np.array([1e-6, 2e-6])}
    assert nodeset.node_values(raw) == {"xcrit.sae": 0.25, "q0": 1.1}


def test_node_values_of_no_node_fail():
    with pytest.raises(NgspiceError):
        nodeset.node_values({"_header": {}, "time": np.array([0.0]), "i(vddm)": np.array([1e-6])})


def test_nodeset_lines_in_units_of_vdd():
    # 0.6 V of a 1.2 V deck is half of vdd, not 0.6 (a factor of 2) nor 1.2 / 0.6
    assert nodeset.nodeset_lines(1.2, {"a": 0.6, "b": 1.2}) == [
        ".nodeset v(a)={vdd*0.5}", ".nodeset v(b)={vdd*1}"]


def test_nodeset_lines_pat_goes_from_the_first_point_to_the_second():
    # pat = 0 is the first run (0 V), pat = 1 the second (1 V): a + pat * (b - a), not the reverse
    lines = nodeset.nodeset_lines(1.0, {"q": 0.0, "s": 0.25}, {"q": 1.0, "s": 0.25})
    assert lines == [".nodeset v(q)={vdd*(0+pat*(1))}", ".nodeset v(s)={vdd*0.25}"]
    lines = nodeset.nodeset_lines(1.0, {"q": 1.0}, {"q": 0.0})
    assert lines == [".nodeset v(q)={vdd*(1+pat*(-1))}"]


def test_nodeset_lines_refuse_two_points_of_other_nodes():
    with pytest.raises(NgspiceError):
        nodeset.nodeset_lines(1.0, {"a": 0.0}, {"b": 0.0})


CONVERGED = """Warning: singular matrix:  check node xqf10.db
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_log_singular_then_gmin_completed_is_accepted():
    nodeset.accepted_log(CONVERGED, "log")


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check node xqf10.db\n",
    CONVERGED + "Warning: source stepping failed\nNote: Transient op started\n",
    "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
    "Warning: source stepping failed\nError: Transient op failed, timestep too small\n",
])
def test_log_without_a_converged_point_fails(text):
    with pytest.raises(NgspiceError):
        nodeset.accepted_log(text, "log")


def test_missing_or_truncated_raw_fails(tmp_path):
    with pytest.raises(NgspiceError):
        read_raw_ascii(tmp_path / "op0.raw")
    cut = tmp_path / "cut.raw"
    cut.write_text("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                   "No. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n")
    with pytest.raises(NgspiceError):
        read_raw_ascii(cut)


def test_deck_has_no_control_of_its_bench_and_no_nodeset_of_its_own():
    text, vdd, inverted = nodeset.deck_text("lowv", kit=Path("/kit"))
    assert (vdd, inverted) == (1.0, True)
    assert "nodeset/" not in text and "wrdata" not in text
    assert text.count(".control") == 1 and "write op1.raw all" in text
    assert ".temp -40" in text and "mos_tt\n" in text and "_mismatch\n" not in text
    text, vdd, inverted = nodeset.deck_text("read", kit=Path("/kit"))
    assert (vdd, inverted) == (1.2, False) and "op1.raw" not in text


def test_dpin_charges_known_answer():
    """A 2 fF capacitor's current on the bench's ramps gives 2 fF both ways, not 4 or 1, and a rise
    is not read as a fall."""
    import dpin_cap
    t = np.linspace(0, 7e-9, 7001)
    v = np.interp(t, [0, 1e-9, 2e-9, 4e-9, 5e-9, 7e-9], [0, 0, 1.2, 1.2, 0, 0])
    i = 2e-15 * np.gradient(v, t)
    rise, fall = dpin_cap.charges({"time": t, "i(vd)": -i}, 1.2)
    assert rise == pytest.approx(2e-15, rel=1e-3, abs=0) and fall == pytest.approx(2e-15, rel=1e-3, abs=0)
    with pytest.raises(NgspiceError):
        dpin_cap.charges({"time": t[:5], "i(vd)": -i[:5]}, 1.2)
