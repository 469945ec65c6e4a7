"""benches/datasheet_plots.py: the datasheet's curves from a signoff values.csv and
runs/delay_chain.csv. Known extremes printed from typed-in cases (tests/cases/datasheet_*.csv), the
worst picked whichever order the rows come in, and missing or garbled inputs, which must fail."""

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import datasheet_plots  # noqa: E402

CASES = REPO / "tests" / "cases"


def run(tmp_path, values, chain, capsys):
    rc = datasheet_plots.main([str(values), str(chain), "--out", str(tmp_path / "out")])
    return rc, capsys.readouterr()


def test_known_extremes_and_pngs(tmp_path, capsys):
    rc, out = run(tmp_path, CASES / "datasheet_values.csv", CASES / "datasheet_chain.csv", capsys)
    assert rc == 0, out.err
    assert "access: worst 3.3 ns at slow_cold 125 C" in out.out
    assert "split: 110 mV (slow_cold 125 C) to 215 mV (fs_hot -40 C)" in out.out
    assert "mismatch: 20 samples, 171 to 190 mV, mean 180.5" in out.out
    assert "replica: split 115 to 190 mV, access 1.8 to 3.2 ns over 2 places" in out.out
    assert "chain: split 60 to 230 mV, access 1.9 to 2.9 ns over 2 places" in out.out
    for name in ("datasheet_access_split.png", "datasheet_split_mismatch.png", "datasheet_delay_chain.png"):
        assert (tmp_path / "out" / name).stat().st_size > 1000


def test_rows_in_the_other_order(tmp_path, capsys):
    """The same rows reversed: the same extremes (the pick does not depend on the order)."""
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    reversed_csv = tmp_path / "values.csv"
    reversed_csv.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    rc, out = run(tmp_path, reversed_csv, CASES / "datasheet_chain.csv", capsys)
    assert rc == 0, out.err
    assert "access: worst 3.3 ns at slow_cold 125 C" in out.out
    assert "split: 110 mV (slow_cold 125 C) to 215 mV (fs_hot -40 C)" in out.out


def test_missing_values_file_fails(tmp_path, capsys):
    rc, out = run(tmp_path, tmp_path / "none.csv", CASES / "datasheet_chain.csv", capsys)
    assert rc == 1 and "no such file" in out.err


def test_garbled_value_fails(tmp_path, capsys):
    text = (CASES / "datasheet_values.csv").read_text().replace("3.3,ns", "3.3x,ns")
    bad = tmp_path / "values.csv"
    bad.write_text(text)
    rc, out = run(tmp_path, bad, CASES / "datasheet_chain.csv", capsys)
    assert rc == 1 and "is not a number" in out.err


def test_missing_temperature_fails(tmp_path, capsys):
    text = "\n".join(l for l in (CASES / "datasheet_values.csv").read_text().splitlines()
                     if l != "read_access,fs_hot temp=125,2.6,ns,schematic") + "\n"
    bad = tmp_path / "values.csv"
    bad.write_text(text)
    rc, out = run(tmp_path, bad, CASES / "datasheet_chain.csv", capsys)
    assert rc == 1 and "lacks both temperatures" in out.err


def test_chain_with_one_design_fails(tmp_path, capsys):
    text = "\n".join(l for l in (CASES / "datasheet_chain.csv").read_text().splitlines()
                     if not l.startswith("chain,")) + "\n"
    bad = tmp_path / "chain.csv"
    bad.write_text(text)
    rc, out = run(tmp_path, CASES / "datasheet_values.csv", bad, capsys)
    assert rc == 1 and "needs both designs" in out.err


# --- benches/datasheet_tables.py: the per-corner tables from a run's post.log files ---------------
import datasheet_tables  # noqa: E402


def _spec(tmp_path, skip=None, garble=None):
    """A spec folder whose read and write logs hold known figures: access = 1 + corner index +
    (0.5 at 125 C), split = 100 + 10 * corner index; window 4, flip 2 (ratio 2, greatest 2.5); CLK to
    DONE's fall 6 ns in a write and 3 ns in a read, but at ss 1.08 V -40 C a read's 7 ns."""
    for k, (corner, _) in enumerate(datasheet_tables.CORNERS):
        for temp in datasheet_tables.TEMPS:
            hot = temp == "125"
            read = tmp_path / "read" / f"{corner}_temp_{temp}"
            write = tmp_path / "write" / f"{corner}_temp_{temp}"
            read.mkdir(parents=True)
            write.mkdir(parents=True)
            lines = [f"t_clk_go_ns = 0.2", f"t_go_wl_ns = 0.5", f"t_wl_sae_ns = 0.8", f"t_sae_q_ns = 0.3",
                     f"t_access_ns = {1 + k + 0.5 * hot}", f"split_mv = {100 + 10 * k}"]
            if (corner, temp) == skip:
                lines = lines[:-1]
            if (corner, temp) == garble:
                lines.append("t_access_ns 3.0")
            (read / "post.log").write_text("\n".join(lines) + "\n")
            read_fall = 7 if (corner, temp) == ("slow_cold", "-40") else 3
            (write / "post.log").write_text("window_ns = 4\nflip_ns = 2\nwindow_over_flip = 2\n"
                                            "window_over_flip_max = 2.5\nt_clk_done_fall_ns = 6\n"
                                            f"t_clk_done_fall_read_ns = {read_fall}\n")
    return tmp_path


def test_tables_known_answer(tmp_path, capsys):
    assert datasheet_tables.main([str(_spec(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "| ss 1.08 V | 125 C | 0.200 | 0.500 | 0.800 | 0.300 | 2.500 | 110.0 |" in out
    assert "| fs 1.08 V | -40 C | 0.200 | 0.500 | 0.800 | 0.300 | 5.000 | 140.0 |" in out
    # the least cycle: the slower of the write's and the read's DONE fall, in both orders
    assert "| ff 1.32 V | 125 C | 4.00 | 2.00 | 2.00 | 2.50 | 6.00 | 3.00 | 6.00 |" in out
    assert "| ss 1.08 V | -40 C | 4.00 | 2.00 | 2.00 | 2.50 | 6.00 | 7.00 | 7.00 |" in out


def test_tables_missing_figure_fails(tmp_path, capsys):
    assert datasheet_tables.main([str(_spec(tmp_path, skip=("sf_cold", "125")))]) == 1
    assert "no ['split_mv']" in capsys.readouterr().err


def test_tables_garbled_line_fails(tmp_path, capsys):
    assert datasheet_tables.main([str(_spec(tmp_path, garble=("typ", "-40")))]) == 1
    assert "unread line" in capsys.readouterr().err


def test_tables_missing_folder_fails(tmp_path, capsys):
    assert datasheet_tables.main([str(tmp_path / "nothing")]) == 1
    assert "no such file" in capsys.readouterr().err
