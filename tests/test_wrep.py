"""Tests of benches/measure.py's wrep figures (the write replica's short deck, benches/wrep.sp),
without ngspice: synthetic tables of two writes with piecewise-linear edges whose answers are exact."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.2
TOL = 2e-3          # ns
COLUMNS = ["time", "v(clk)", "v(go)", "v(done)", "v(wl15)", "v(rwl)", "v(wen)", "v(pre_n)", "v(wqb1)", "v(wqb2)",
           "v(xcore.xarr_xr15_xc15_q)", "v(xcore.xarr_xr15_xc15_qb)"]


def ramp(t, points):
    times, levels = zip(*points)
    return np.interp(t, np.array(times) * NS, np.array(levels) * VDD)


def table(writes, stop=22.0):
    """writes: one dict a write, each with its CLK edge (ns, 50% point), window (wordline 50% rise
    to its 50% fall), flip, DONE's fall after CLK, PRE_N's and WEN's fall after the wordline's 50%
    fall, and RWL's 50% fall after it. The wordline falls linearly over 1 ns (its level at
    wl_fall + x is VDD (0.5 - x / 1 ns)); the first write writes 0, the second 1."""
    t = np.arange(0, stop + 1e-6, 0.01) * NS
    clk, wl, wen, pre_n, rwl, done, q = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 1)], [(0, 0)], [(0, 0)], [(0, 1)]
    level = 1
    for k, w in enumerate(writes):
        c = w["clk"]
        rise = c + 0.55
        fall = rise + w["window"]
        clk += [(c - 0.05, 0), (c + 0.05, 1), (c + 5, 1), (c + 5.1, 0)]
        wl += [(rise - 0.05, 0), (rise + 0.05, 1), (fall - 0.5, 1), (fall + 0.5, 0)]
        wen += [(rise - 0.05, 0), (rise + 0.05, 1), (fall + w["wen"] - 0.05, 1), (fall + w["wen"] + 0.05, 0)]
        pre_n += [(c + 0.2, 1), (fall + w["pre"] - 0.05, 1), (fall + w["pre"] + 0.05, 0)]
        rwl += [(rise - 0.05, 0), (rise + 0.05, 1), (fall + w["rwl"] - 0.05, 1), (fall + w["rwl"] + 0.05, 0)]
        done += [(c + 1.0, 0), (c + 1.1, 1), (c + w["done"] - 0.05, 1), (c + w["done"] + 0.05, 0)]
        cross = rise + w["flip"]
        new = 1 - level if k == 0 else 1
        q += [(cross - 0.05, level), (cross + 0.05, new)]
        level = new
    waves = {"time": t, "v(clk)": ramp(t, clk), "v(wl15)": ramp(t, wl), "v(wen)": ramp(t, wen),
             "v(pre_n)": ramp(t, pre_n), "v(rwl)": ramp(t, rwl), "v(done)": ramp(t, done),
             "v(xcore.xarr_xr15_xc15_q)": ramp(t, q)}
    waves["v(xcore.xarr_xr15_xc15_qb)"] = VDD - waves["v(xcore.xarr_xr15_xc15_q)"]
    waves["v(go)"] = waves["v(wl15)"]
    waves["v(wqb1)"] = waves["v(wqb2)"] = np.full_like(t, VDD)
    return t, waves


def write(clk, window=4.0, flip=1.6, done=6.0, pre=0.3, wen=0.4, rwl=0.1):
    return {"clk": clk, "window": window, "flip": flip, "done": done, "pre": pre, "wen": wen, "rwl": rwl}


def save(folder, waves, columns=COLUMNS):
    rows = np.column_stack([waves[name] for name in columns])
    lines = [" ".join(columns)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    (folder / "wrep.txt").write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = measure.main(["measure.py", "wrep"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


# --- known answers ------------------------------------------------------------------------------

def test_known_answer():
    t, waves = table([write(2.0), write(12.0)])
    fig = measure.wrep_figures(t, waves, VDD)
    assert fig["found_flip"] == fig["found_done_fall"] == fig["found_ends"] == 1
    assert fig["flip_ns"] == pytest.approx(1.6, abs=TOL)
    assert fig["window_ns"] == pytest.approx(4.0, abs=TOL)
    assert fig["window_over_flip"] == pytest.approx(2.5, abs=2e-3)
    assert fig["window_over_flip_max"] == pytest.approx(2.5, abs=2e-3)
    assert fig["t_clk_done_fall_ns"] == pytest.approx(6.0, abs=TOL)
    # the wordline's level 0.3 and 0.4 ns after its 50% fall: 0.2 and 0.1 of VDD
    assert fig["wl_at_pre_n_fall_mv"] == pytest.approx(240, abs=3)
    assert fig["wl_at_wen_fall_mv"] == pytest.approx(120, abs=3)
    assert fig["wl_before_rwl_fall_ns"] == pytest.approx(0.1, abs=TOL)


def test_rwl_ahead_of_the_wordline_is_negative():
    t, waves = table([write(2.0, rwl=-0.2, pre=-0.1), write(12.0)])
    fig = measure.wrep_figures(t, waves, VDD)
    assert fig["wl_before_rwl_fall_ns"] == pytest.approx(-0.2, abs=TOL)
    assert fig["wl_at_pre_n_fall_mv"] == pytest.approx(720, abs=3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_two_writes_in_both_orders(swap):
    first = write(2.0, window=3.0, flip=1.5, done=5.5, pre=0.2, wen=0.45, rwl=0.05)
    second = write(12.0, window=4.2, flip=1.4, done=6.5, pre=0.35, wen=0.3, rwl=0.25)
    if swap:
        first, second = {**second, "clk": 2.0}, {**first, "clk": 12.0}
    t, waves = table([first, second])
    fig = measure.wrep_figures(t, waves, VDD)
    assert fig["flip_ns"] == pytest.approx(1.5, abs=TOL)
    assert fig["window_ns"] == pytest.approx(3.0, abs=TOL)
    assert fig["window_over_flip"] == pytest.approx(2.0, abs=2e-3)
    assert fig["window_over_flip_max"] == pytest.approx(3.0, abs=2e-3)
    assert fig["t_clk_done_fall_ns"] == pytest.approx(6.5, abs=TOL)
    assert fig["wl_at_pre_n_fall_mv"] == pytest.approx(360, abs=3)
    assert fig["wl_at_wen_fall_mv"] == pytest.approx(240, abs=3)
    assert fig["wl_before_rwl_fall_ns"] == pytest.approx(0.05, abs=TOL)


# --- missing edges and inputs -------------------------------------------------------------------

def test_a_cell_that_never_flips_prints_no_ratio():
    t, waves = table([write(2.0), write(12.0, flip=20.0)])
    fig = measure.wrep_figures(t, waves, VDD)
    assert fig["found_flip"] == 0
    assert "window_over_flip" not in fig and "flip_ns" not in fig


def test_a_done_that_never_falls_prints_no_cycle():
    t, waves = table([write(2.0, done=30.0), write(12.0)])
    fig = measure.wrep_figures(t, waves, VDD)
    assert fig["found_done_fall"] == 0
    assert "t_clk_done_fall_ns" not in fig


def test_a_precharge_that_never_ends_prints_no_order():
    t, waves = table([write(2.0), write(12.0, pre=30.0)])
    fig = measure.wrep_figures(t, waves, VDD)
    assert fig["found_ends"] == 0
    assert "wl_at_pre_n_fall_mv" not in fig


def test_a_missing_clock_edge_fails():
    t, waves = table([write(2.0), write(12.0)])
    waves["v(clk)"] = np.where(t > 8 * NS, 0.0, waves["v(clk)"])
    with pytest.raises(MeasureError):
        measure.wrep_figures(t, waves, VDD)


def test_end_to_end(tmp_path, monkeypatch, capsys):
    save(tmp_path, table([write(2.0), write(12.0)])[1])
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["window_over_flip"] == pytest.approx(2.5, abs=2e-3)
    assert printed["t_clk_done_fall_ns"] == pytest.approx(6.0, abs=TOL)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    save(tmp_path, table([write(2.0), write(12.0)])[1], [c for c in COLUMNS if c != "v(pre_n)"])
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    save(tmp_path, table([write(2.0), write(12.0)])[1])
    lines = (tmp_path / "wrep.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "wrep.txt").write_text("\n".join(lines) + "\n")
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_a_short_run_fails(tmp_path, monkeypatch, capsys):
    save(tmp_path, table([write(2.0), write(12.0)], stop=15.0)[1])
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and printed == {}


def test_deck_writes_the_columns_read_here():
    deck = (ROOT / "benches" / "wrep.sp").read_text()
    line = next(row for row in deck.splitlines() if row.startswith("wrdata wrep.txt"))
    assert ["time"] + line.split()[2:] == COLUMNS
