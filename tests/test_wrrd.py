import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.08
TOL = 2e-3          # ns


def ramp(t, points):
    times, levels = zip(*points)
    return np.interp(t, np.array(times) * NS, np.array(levels) * VDD)


def table(done_fall=9.6, go_read=0.33, q_end=1.0, rbl_full=12.2, stop=20.0, wl_read=True, sae_read=13.8):
    """CLK's 50% rises at 2 and 12 ns (100 ps edges); DONE rises at 7 and falls (50%) at
    done_fall; GO's write pulse 2.3 to 7.4 ns and its read rise (50%) go_read after the second
    edge (None: it never rises); PRE_N rises 0.1 ns after GO in each cycle; RBL rises from 0 at
    9.5 ns to VDD at rbl_full; the wordline's pulses 3 to 8.5 ns and (wl_read) 13 to 15.5 ns; SAE
    rises (50%) at sae_read; Q rises to q_end (in VDD) at 15 ns."""
    t = np.arange(0, stop + 1e-6, 0.01) * NS
    clk = [(0, 0), (1.95, 0), (2.05, 1), (7, 1), (7.1, 0), (11.95, 0), (12.05, 1), (17, 1), (17.1, 0)]
    done = [(0, 0), (6.95, 0), (7.05, 1), (done_fall - 0.05, 1), (done_fall + 0.05, 0)]
    go = [(0, 0), (2.25, 0), (2.35, 1), (7.35, 1), (7.45, 0)]
    pre_n = [(0, 0), (2.35, 0), (2.45, 1), (9.0, 1), (9.1, 0)]
    if go_read is not None:
        go += [(12 + go_read - 0.05, 0), (12 + go_read + 0.05, 1), (18, 1), (18.1, 0)]
        pre_n += [(12 + go_read + 0.05, 0), (12 + go_read + 0.15, 1)]
    rbl = [(0, 1), (3, 1), (5, 0), (9.5, 0), (rbl_full, 1)]
    q = [(0, 0), (14.95, 0), (15.05, q_end)]
    wl = [(0, 0), (2.95, 0), (3.05, 1), (8.45, 1), (8.55, 0)]
    if wl_read:
        wl += [(12.95, 0), (13.05, 1), (15.45, 1), (15.55, 0)]
    sae = [(0, 0), (sae_read - 0.05, 0), (sae_read + 0.05, 1), (sae_read + 1, 1), (sae_read + 1.1, 0)]
    waves = {"time": t, "v(clk)": ramp(t, clk), "v(done)": ramp(t, done), "v(go)": ramp(t, go),
             "v(pre_n)": ramp(t, pre_n), "v(rbl)": ramp(t, rbl), "v(q15)": ramp(t, q),
             "v(wl15)": ramp(t, wl), "v(sae)": ramp(t, sae)}
    return t, waves


def test_known_answer():
    t, waves = table()
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["found_done_fall"] == 1 and fig["read_go_rose"] == 1
    assert fig["read_wl_rose"] == 1 and fig["read_sae_after_wl"] == 1 and fig["found_read_pre_n"] == 1
    assert fig["t_clk_done_fall_ns"] == pytest.approx(7.6, abs=TOL)
    assert fig["done_fall_before_edge_ns"] == pytest.approx(2.4, abs=TOL)
    assert fig["read_clk_go_ns"] == pytest.approx(0.33, abs=TOL)
    # PRE_N crosses VDD/2 at 12.43 ns: RBL is (12.43 - 9.5) / (12.2 - 9.5) of the way up, or full
    assert fig["rbl_at_read_start_pct"] == pytest.approx(100.0, abs=0.1)
    assert fig["read_errors"] == 0


def test_rbl_level_at_read_start():
    t, waves = table(rbl_full=13.0)
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["rbl_at_read_start_pct"] == pytest.approx((12.43 - 9.5) / (13.0 - 9.5) * 100, abs=0.5)


def test_precharge_that_stays_on_leaves_rbl_out():
    t, waves = table()
    waves["v(pre_n)"] = ramp(t, [(0, 0), (2.35, 0), (2.45, 1), (9.0, 1), (9.1, 0), (20, 0)])
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["found_read_pre_n"] == 0 and "rbl_at_read_start_pct" not in fig


def test_done_falling_after_the_edge_is_negative():
    # a swapped order: DONE falls 0.25 ns after the read's edge
    t, waves = table(done_fall=12.25, go_read=0.6)
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["done_fall_before_edge_ns"] == pytest.approx(-0.25, abs=TOL)
    assert fig["t_clk_done_fall_ns"] == pytest.approx(10.25, abs=TOL)
    assert fig["read_clk_go_ns"] == pytest.approx(0.6, abs=TOL)


def test_lost_read_is_an_error():
    t, waves = table(go_read=None, q_end=0.0)
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["read_go_rose"] == 0 and fig["read_errors"] == 1
    assert "read_clk_go_ns" not in fig and "rbl_at_read_start_pct" not in fig


def test_read_without_a_wordline_is_an_error_even_with_q_right():
    # a runt GO that opens no wordline, and an SAE that fires on the write's bitlines: Q right
    t, waves = table(wl_read=False, sae_read=12.5)
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["read_go_rose"] == 1 and fig["read_wl_rose"] == 0 and fig["read_errors"] == 1


def test_sae_before_the_wordline_is_an_error():
    # SAE fires at 12.5 ns, before the read's wordline opens at 13 ns, and never again
    t, waves = table(sae_read=12.5)
    waves["v(sae)"] = ramp(t, [(0, 0), (12.45, 0), (12.55, 1), (20, 1)])
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["read_wl_rose"] == 1 and fig["read_sae_after_wl"] == 0 and fig["read_errors"] == 1


@pytest.mark.parametrize("q_end", [0.0, 0.5])
def test_wrong_or_unresolved_q_is_an_error(q_end):
    t, waves = table(q_end=q_end)
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["read_go_rose"] == 1 and fig["read_errors"] == 1


def test_done_that_never_falls_leaves_its_figures_out():
    t, waves = table(done_fall=25.0)
    fig = measure.wrrd_figures(t, waves, VDD)
    assert fig["found_done_fall"] == 0
    assert "t_clk_done_fall_ns" not in fig and "done_fall_before_edge_ns" not in fig


def test_one_clock_edge_fails():
    t, waves = table()
    waves["v(clk)"] = ramp(t, [(0, 0), (1.95, 0), (2.05, 1), (20, 1)])
    with pytest.raises(MeasureError):
        measure.wrrd_figures(t, waves, VDD)


def write_table(folder, t, waves, columns=None):
    columns = columns or list(waves)
    lines = [" ".join(columns)]
    for i in range(len(t)):
        lines.append(" ".join(f"{waves[c][i]:.9e}" for c in columns))
    (folder / "wrrd.txt").write_text("\n".join(lines) + "\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = measure.main(["measure.py", "wrrd"])
    return code, capsys.readouterr()


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    t, waves = table()
    write_table(tmp_path, t, waves)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "read_errors = 0" in out.out and "done_fall_before_edge_ns = 2.4" in out.out


def test_main_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1 and "no such table" in out.err


def test_main_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    t, waves = table(stop=15.0)
    write_table(tmp_path, t, waves)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1 and "before" in out.err


def test_main_fails_on_a_missing_column(tmp_path, monkeypatch, capsys):
    t, waves = table()
    write_table(tmp_path, t, waves, columns=[c for c in waves if c != "v(q15)"])
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_main_fails_on_a_garbled_line(tmp_path, monkeypatch, capsys):
    t, waves = table()
    write_table(tmp_path, t, waves)
    path = tmp_path / "wrrd.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1
