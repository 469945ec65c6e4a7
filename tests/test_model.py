"""The real-number model (model/islant_macro.sv) and its bench's measurements (model/bench.py).

Known answers: synthetic waveforms whose crossings and slopes give the figures by hand, tight enough
to catch a factor of 2 or a swapped edge; the model in Icarus on known parameters against the
equation's split and access computed by hand; a read under the sense margin returns X; a missing or
garbled input fails. No ngspice run here takes more than a second (trivial decks only).
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
from bench import BenchError, MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.2


def ramp_table(t, **waves):
    """{name: array} on the time grid t, each wave a list of (time, value) corners (linear between)."""
    table = {"time": t}
    for name, corners in waves.items():
        ts, vs = zip(*corners)
        table[name] = np.interp(t, ts, vs)
    return table


def step(at, low=0.0, high=VDD, rise=True, width=0.02 * NS):
    """A 0-to-VDD (or VDD-to-0) edge centred at time at."""
    a, b = (low, high) if rise else (high, low)
    return [(0.0, a), (at - width / 2, a), (at + width / 2, b), (100 * NS, b)]


def pulse(up, down, width=0.02 * NS):
    return [(0.0, 0.0), (up - width / 2, 0.0), (up + width / 2, VDD), (down - width / 2, VDD),
            (down + width / 2, 0.0), (100 * NS, 0.0)]


T = np.linspace(0, 6 * NS, 6001)


# --- the fits -----------------------------------------------------------------------------------------

def test_capacitance_from_a_known_ramp():
    # 20 fF discharged by 5 uA: 0.25 V/ns
    c, i = 20e-15, 5e-6
    v = np.where(T < 1 * NS, VDD, VDD - i / c * (T - 1 * NS))
    assert bench.capacitance(T, v, i, VDD - 0.05, VDD - 0.25, "x") == pytest.approx(c, rel=1e-3)
    # the same ramp at twice the current gives twice the capacitance (a factor of 2 shows)
    assert bench.capacitance(T, v, 2 * i, VDD - 0.05, VDD - 0.25, "x") == pytest.approx(2 * c, rel=1e-3)
    with pytest.raises(ValueError):
        bench.capacitance(T, v, i, VDD - 0.25, VDD - 0.05, "x")


def test_capacitance_of_a_node_that_never_falls_fails():
    with pytest.raises(MeasureError):
        bench.capacitance(T, np.full_like(T, VDD), 5e-6, VDD - 0.05, VDD - 0.25, "BL15")


def test_wordline_figures():
    tb = ramp_table(T, **{"v(go)": pulse(1.2 * NS, 2.9 * NS), "v(wl15)": pulse(1.7 * NS, 3.25 * NS),
                          "v(rwl)": pulse(1.73 * NS, 3.3 * NS), "v(wl0)": step(10 * NS),
                          "v(clk)": step(1.0 * NS), "v(pre_n)": step(1.3 * NS)})
    got = bench.wordline_figures(tb, VDD)
    assert got["T_GO_WL_NS"] == pytest.approx(0.5, abs=1e-3)
    assert got["T_WL_RWL_NS"] == pytest.approx(0.03, abs=1e-3)
    assert got["T_GOF_WLF_NS"] == pytest.approx(0.35, abs=1e-3)


def test_wordline_figures_rwl_leading_is_negative():
    tb = ramp_table(T, **{"v(go)": pulse(1.2 * NS, 2.9 * NS), "v(wl15)": pulse(1.73 * NS, 3.25 * NS),
                          "v(rwl)": pulse(1.70 * NS, 3.3 * NS)})
    assert bench.wordline_figures(tb, VDD)["T_WL_RWL_NS"] == pytest.approx(-0.03, abs=1e-3)


def replica_table(done_at=2.55 * NS, trip_at=2.4 * NS):
    # RBL falls linearly from VDD at RWL's rise (1.7 ns) to 0 at 2.7 ns: at the trip (2.4 ns) it is
    # at 0.3 VDD = 360 mV
    return ramp_table(T, **{"v(go)": pulse(1.2 * NS, 2.8 * NS), "v(rwl)": pulse(1.7 * NS, 3.2 * NS),
                            "v(wl15)": pulse(1.7 * NS, 3.2 * NS),
                            "v(rbl)": [(0, VDD), (1.7 * NS, VDD), (2.7 * NS, 0.0), (100 * NS, 0.0)],
                            "v(xrl.trip)": pulse(trip_at, 3.8 * NS), "v(sae)": pulse(2.6 * NS, 3.5 * NS),
                            "v(done)": pulse(done_at, 3.9 * NS), "v(clk)": step(1 * NS)})


def test_replica_figures():
    got = bench.replica_figures(replica_table(), VDD)
    assert got["t_rbl_ns"] == pytest.approx(0.7, abs=1e-3)
    assert got["V_TRIP_MV"] == pytest.approx(360.0, abs=1.0)
    assert got["T_U_NS"] == pytest.approx(0.2, abs=1e-3)
    assert got["T_SAE_DONE_NS"] == pytest.approx(-0.05, abs=1e-3)   # DONE leads SAE: negative
    assert got["T_DONE_FALL_NS"] == pytest.approx(1.1, abs=1e-3)


def test_replica_figures_done_after_sae_is_positive():
    assert bench.replica_figures(replica_table(done_at=2.7 * NS), VDD)["T_SAE_DONE_NS"] == \
        pytest.approx(0.1, abs=1e-3)


def test_replica_without_trip_fails():
    tb = replica_table()
    tb["v(xrl.trip)"] = np.zeros_like(T)
    with pytest.raises(MeasureError, match="TRIP"):
        bench.replica_figures(tb, VDD)


def write_replica_table(**over):
    # GO at 1.2 ns, RWL at 1.8 ns; QB1 falls at 3.0 ns, QB2 at 4.5 ns, DONE rises at 5.0 ns
    nodes = {"v(go)": pulse(1.2 * NS, 5.5 * NS), "v(rwl)": pulse(1.8 * NS, 6.0 * NS),
             "v(wqb1)": [(0, VDD), (3.0 * NS - 0.05 * NS, VDD), (3.0 * NS + 0.05 * NS, 0.0), (100 * NS, 0.0)],
             "v(wqb2)": [(0, VDD), (4.5 * NS - 0.05 * NS, VDD), (4.5 * NS + 0.05 * NS, 0.0), (100 * NS, 0.0)],
             "v(done)": pulse(5.0 * NS, 5.9 * NS), "v(sae)": step(50 * NS)}
    nodes.update(over)
    return ramp_table(T, **nodes)


def test_replica_write_figures_stages():
    got = bench.replica_write_figures(write_replica_table(), VDD)
    assert got["T_RWL_WR1_NS"] == pytest.approx(1.2, abs=1e-3)
    assert got["T_WR1_WR2_NS"] == pytest.approx(1.5, abs=1e-3)
    assert got["T_WR2_DONE_NS"] == pytest.approx(0.5, abs=1e-3)
    assert got["t_go_done_wr_ns"] == pytest.approx(3.8, abs=1e-3)


def test_replica_write_figures_second_cell_first_fails():
    # the second cell flipping before the first is no write replica's order: its fall is searched
    # after the first's, and DONE's rise after the second's
    swapped = {"v(wqb1)": [(0, VDD), (4.45 * NS, VDD), (4.55 * NS, 0.0), (100 * NS, 0.0)],
               "v(wqb2)": [(0, VDD), (2.95 * NS, VDD), (3.05 * NS, 0.0), (100 * NS, 0.0)]}
    with pytest.raises(MeasureError):
        bench.replica_write_figures(write_replica_table(**swapped), VDD)


def test_replica_write_figures_unflipped_cell_fails():
    with pytest.raises(MeasureError, match="second write-replica"):
        bench.replica_write_figures(write_replica_table(**{"v(wqb2)": [(0, VDD), (100 * NS, VDD)]}), VDD)


def test_replica_write_figures_missing_node_fails():
    tb = write_replica_table()
    del tb["v(wqb1)"]
    with pytest.raises(KeyError):
        bench.replica_write_figures(tb, VDD)


def test_replica_write_figures_sae_in_a_write_fails():
    tb = write_replica_table(**{"v(sae)": pulse(2.6 * NS, 3.0 * NS)})
    with pytest.raises(MeasureError, match="SAE"):
        bench.replica_write_figures(tb, VDD)


def test_column_current_from_a_known_slope():
    # BLB15 falls at 0.16 mV/ps from WL15's rise (1.7 ns); over a 0.8 ns window the split is 128 mV,
    # and on 25 fF that is 4 uA
    tb = ramp_table(T, **{"v(go)": step(1.2 * NS), "v(wl15)": step(1.7 * NS),
                          "v(bl15)": [(0, VDD), (100 * NS, VDD)],
                          "v(blb15)": [(0, VDD), (1.7 * NS, VDD), (2.7 * NS, VDD - 0.16)]})
    got = bench.column_figures(tb, VDD, 0.8, 25.0)
    assert got["split_col_mv"] == pytest.approx(128.0, abs=0.5)
    assert got["I_CELL_UA"] == pytest.approx(4.0, rel=5e-3)
    # the wrong side falling (BL15, a swapped edge) has no positive split: it fails
    tb["v(bl15)"], tb["v(blb15)"] = tb["v(blb15)"], tb["v(bl15)"]
    with pytest.raises(MeasureError):
        bench.column_figures(tb, VDD, 0.8, 25.0)


def sense_table(q_rise, q_fall):
    waves = {"v(sae)": step(1.5 * NS), "v(rbl)": step(1.2 * NS, rise=False), "v(trip)": step(1.3 * NS)}
    for c in range(16):
        waves[f"v(q{c})"] = step(q_rise[c] if c < 8 else q_fall[c - 8], rise=c < 8)
    return ramp_table(T, **waves)


def test_sense_slowest_q_either_edge():
    rise = [1.8 * NS] * 8
    fall = [1.85 * NS] * 8
    rise[3] = 1.95 * NS
    assert bench.sense_figures(sense_table(rise, fall), VDD)["T_SAE_Q_NS"] == pytest.approx(0.45, abs=1e-3)
    rise[3] = 1.8 * NS
    fall[5] = 2.0 * NS
    assert bench.sense_figures(sense_table(rise, fall), VDD)["T_SAE_Q_NS"] == pytest.approx(0.5, abs=1e-3)


def test_sense_q_that_never_moves_fails():
    tb = sense_table([1.8 * NS] * 8, [1.85 * NS] * 8)
    tb["v(q9)"] = np.full_like(T, VDD)
    with pytest.raises(MeasureError, match="Q9"):
        bench.sense_figures(tb, VDD)


def test_write_flip():
    tb = ramp_table(T, **{"v(go)": step(1.2 * NS), "v(wl15)": step(1.7 * NS),
                          "v(xcore.xarr_xr15_xc15_q)": [(0, VDD), (2.8 * NS, VDD), (3.4 * NS, 0)],
                          "v(xcore.xarr_xr15_xc15_qb)": [(0, 0), (2.8 * NS, 0), (3.4 * NS, VDD)]})
    assert bench.write_figures(tb, VDD)["T_FLIP_NS"] == pytest.approx(1.4, abs=1e-3)


def test_clk_go():
    tb = ramp_table(T, **{"v(clk)": step(0.75 * NS), "v(go)": step(0.98 * NS)})
    assert bench.clk_go_figures(tb, VDD)["T_CLK_GO_NS"] == pytest.approx(0.23, abs=1e-3)


NETLIST = """.subckt islant_critcore BL15 RWL RBL VDD VSSA VSS
X1 RBL RWL VSSA VSS sg13_lv_nmos w=0.15u l=3u
X2 VSSA RWL RBL VSS sg13_lv_nmos w=0.15u l=3u
X3 RBL RWL VSSA VSS sg13_lv_nmos w=0.15u l=3u
X4 VDD RWL VDD VSS sg13_lv_nmos w=0.15u l=3u
X5 RBL VSS VSSA VSS sg13_lv_nmos w=0.15u l=3u
.ends islant_critcore
.subckt other RBL RWL
X9 RBL RWL VSSA VSS sg13_lv_nmos w=0.15u l=3u
.ends
"""


def test_count_forced_cells():
    assert bench.count_forced_cells(NETLIST) == 3
    with pytest.raises(BenchError):
        bench.count_forced_cells(NETLIST, subckt="islant_core")
    with pytest.raises(BenchError):
        bench.count_forced_cells(NETLIST.replace(" RWL RBL", " VSS RBL").replace("RBL RWL", "RBL VSS"))


# --- the equations ------------------------------------------------------------------------------------

KNOWN = {"T_GO_WL_NS": 0.5, "T_WL_RWL_NS": 0.05, "VDD_MV": 1200.0, "V_TRIP_MV": 600.0, "C_RBL_FF": 20.0,
         "K_REP": 8.0, "I_REP_UA": 3.0, "C_BL_FF": 20.0, "I_CELL_UA": 4.0, "T_U_NS": 0.2,
         "T_SAE_Q_NS": 0.3, "SENSE_MARGIN_MV": 42.4, "T_SAE_DONE_NS": -0.05, "T_RWL_WR1_NS": 1.0,
         "T_WR1_WR2_NS": 1.2, "T_WR2_DONE_NS": 0.25,
         "T_DONE_FALL_NS": 1.0, "T_GOF_WLF_NS": 0.3, "T_FLIP_NS": 1.0, "I_STANDBY_UA": 3.48}
# by hand: t_rbl = 600 mV * 20 fF / (8 * 3 uA) = 500 ps; split = 600 * 20 / (8 * 20) * 4 / 3 = 100 mV
# tracked, + (4 uA / 20 fF = 200 mV/ns) * (0.2 + 0.05) ns = 50 mV: 150 mV; GO to Q = 0.5 + 0.05 + 0.5
# + 0.2 + 0.3 = 1.55 ns
SPLIT_BY_HAND = 150.0
GO_Q_BY_HAND = 1.55


def test_python_equation_matches_hand():
    assert bench.model_split_mv(KNOWN) == pytest.approx(SPLIT_BY_HAND, abs=1e-9)
    assert bench.model_t_rbl_ns(KNOWN) == pytest.approx(0.5, abs=1e-12)
    # halving K_REP doubles the tracked share
    assert bench.model_split_mv(dict(KNOWN, K_REP=4.0)) == pytest.approx(250.0, abs=1e-9)


def test_svh_text_holds_every_parameter():
    text = bench.svh_text(KNOWN, "typ", "test")
    line = [l for l in text.splitlines() if l.startswith("`define")][0]
    for name in bench.PARAMS:
        assert f".{name}(" in line
    with pytest.raises(BenchError):
        bench.svh_text({k: v for k, v in KNOWN.items() if k != "C_BL_FF"}, "typ", "test")


# --- the model in Icarus -------------------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@needs_icarus
def test_model_read_on_known_parameters(tmp_path):
    (tmp_path / "islant_model_params.svh").write_text(bench.svh_text(KNOWN, "test", "known parameters"))
    got = bench.run_model(tmp_path, tmp_path / "run")
    assert got["split_mv"] == pytest.approx(SPLIT_BY_HAND, abs=0.01)
    assert got["go_q_ns"] == pytest.approx(GO_Q_BY_HAND, abs=0.002)
    assert got["t_go_wl_ns"] == pytest.approx(0.5, abs=0.002)
    assert got["t_wl_sae_ns"] == pytest.approx(0.75, abs=0.002)
    assert got["t_sae_q_ns"] == pytest.approx(0.3, abs=0.002)


@needs_icarus
def test_model_read_under_margin_fails_the_bench(tmp_path):
    (tmp_path / "islant_model_params.svh").write_text(
        bench.svh_text(dict(KNOWN, SENSE_MARGIN_MV=200.0), "test", "margin above the split"))
    with pytest.raises(BenchError, match="read_ok"):
        bench.run_model(tmp_path, tmp_path / "run")


def run_cases(tmp_path, params, *defines):
    svh = bench.svh_text(params, "test", "tests")
    macro = svh.splitlines()[-1].split(None, 2)[2]
    args = ["iverilog", "-g2012", f"-DISLANT_MODEL_PARAMS={macro}", "-o", str(tmp_path / "c.vvp")]
    args += [f"-D{d}" for d in defines]
    args += [str(ROOT / "tests" / "cases" / "model_cases_tb.sv"), str(ROOT / "model" / "islant_macro.sv")]
    subprocess.run(args, check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "c.vvp")], check=True, capture_output=True, text=True)
    cases = {}
    for line in out.stdout.splitlines():
        if line.startswith("case "):
            name, _, value = line[5:].partition(" = ")
            cases[name.strip()] = value.strip().lower()
    return cases


@needs_icarus
def test_read_under_sense_margin_returns_x(tmp_path):
    cases = run_cases(tmp_path, dict(KNOWN, SENSE_MARGIN_MV=150.5), "CASE_MARGIN")
    assert cases["first"] == "xxxx"      # 150 mV split under a 150.5 mV margin: X at once
    cases = run_cases(tmp_path, dict(KNOWN, SENSE_MARGIN_MV=149.5), "CASE_MARGIN")
    assert cases["first"] == "1234"
    assert cases["margin"] == "beef"


@needs_icarus
def test_short_write_early_read_and_hold(tmp_path):
    cases = run_cases(tmp_path, KNOWN)
    assert cases["first"] == "1234"
    assert cases["short"] == "xxxx"      # window 0.6 + 0.3 - 0.5 = 0.4 ns < T_FLIP 1.0 ns
    assert cases["early"] == "1234"      # the wordline closed before the trip: Q kept
    assert cases["hold"] == "1234"       # a write does not move Q
    assert cases["word3"] == "a5a5"


# --- failures of the bench's inputs ----------------------------------------------------------------------

def test_parse_model_output():
    good = "model read_ok = 1\nmodel go_q_ns = 1.5\nmodel split_mv = 150\nmodel t_go_wl_ns = 0.5\n" \
           "model t_wl_sae_ns = 0.75\nmodel t_sae_q_ns = 0.3\n"
    assert bench.parse_model_output(good)["go_q_ns"] == 1.5
    with pytest.raises(BenchError):
        bench.parse_model_output(good.replace("model split_mv = 150\n", ""))
    with pytest.raises(BenchError):
        bench.parse_model_output(good.replace("= 150", "= 1x50"))
    with pytest.raises(BenchError):
        bench.parse_model_output(good.replace("read_ok = 1", "read_ok = 0"))


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

TINY = """* tiny
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 5n
{write}
.endc
.end
"""


@needs_ngspice
def test_block_output_missing_fails(tmp_path):
    # the deck runs but writes no table
    with pytest.raises(MeasureError, match="no such table"):
        bench.run_ngspice(TINY.format(write=""), tmp_path / "a", "out.txt")


@needs_ngspice
def test_block_simulation_error_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.run_ngspice(TINY.format(write="wrdata out.txt v(nosuchnode)"), tmp_path / "b", "out.txt")


@needs_ngspice
def test_block_output_read_and_garbled(tmp_path):
    table = bench.run_ngspice(TINY.format(write="wrdata out.txt v(b)"), tmp_path / "c", "out.txt")
    assert table["v(b)"][-1] == pytest.approx(1.0, abs=0.01)   # 5 time constants: within 1%
    with pytest.raises(BenchError):
        bench.ends_after(table, 6e-9, "tiny")
    garbled = tmp_path / "c" / "out.txt"
    lines = garbled.read_text().splitlines()
    lines[5] = lines[5][:8] + " nan?"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.read_table(garbled)


def test_compose_fills_front_and_placeholders():
    text = bench.compose("replica.sp", Path("/h.spice"), Path("/n.spice"), subs={"TSTOP": "5n"})
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "XGOF clk rst_n me done go vddc 0 islant_go" in text      # front.sp pasted in
    assert "$ROOT" not in text and "tran 50p 5n" in text
    with pytest.raises(BenchError):
        bench.compose("replica.sp", Path("/h.spice"), Path("/n.spice"))   # TSTOP left unfilled


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["bench.py"]) == 1
    assert bench.main(["bench.py", "--bogus"]) == 2
