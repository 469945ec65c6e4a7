"""crossings/run.py: the configurations and commands it writes, and its failures."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import run  # noqa: E402


def test_every_crossing_of_the_specification_is_there():
    wanted = {("slow_cold", "temp=125"), ("fast_hot", "temp=-40"), ("fast_hot", "vdd=1.08"),
              ("sf_cold", "temp=125"), ("fs_hot", "temp=-40")}
    assert {(corner, at) for _, corner, at, own in run.CROSSINGS.values() if own is None} == wanted
    passives = [own for _, _, _, own in run.CROSSINGS.values() if own]
    assert {(p["process"], p["res"], p["cap"]) for p in passives} == {("ss", "bcs", "bcs"), ("ff", "wcs", "wcs")}


def test_a_passive_crossing_has_its_own_corner_and_a_moved_one_none(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    text = (tmp_path / run.config_for("ff_wires_wcs", run.CROSSINGS["ff_wires_wcs"][3])).read_text()
    assert 'include = "signoff/islant.toml"' in text
    assert 'name = "ff_wires_wcs"' in text and 'process = "ff"' in text and 'cap = "wcs"' in text
    moved = (tmp_path / run.config_for("ss_1v08_125c", None)).read_text()
    assert "[[corner]]" not in moved


def test_commands_name_the_corner_and_turn_mismatch_off():
    command = run.command_for("ss_1v08_125c", "read")
    assert command[:4] == ["signoff", "sim", "build/crossings/ss_1v08_125c.toml", "read"]
    assert command[command.index("--corner") + 1] == "slow_cold"
    assert command[command.index("--at") + 1] == "temp=125"
    assert command[command.index("--samples") + 1] == "0"
    assert "--at" not in run.command_for("ff_wires_wcs", "snm")


def test_unknown_crossing_and_missing_bench_fail(tmp_path):
    with pytest.raises(SystemExit):
        run.main(["--only", "nokit_corner", "--out", str(tmp_path / "x.md")])
    assert run.main(["--benches", "no_such_bench", "--out", str(tmp_path / "x.md")]) == 1


def test_a_run_that_prints_no_figure_is_not_good(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    (tmp_path / "build" / "crossings").mkdir(parents=True)

    class Done:
        returncode = 0
        stdout = "row read_snm, not measured: 1 of 1 runs gave no value: at slow_cold\n"
        stderr = ""

    monkeypatch.setattr(run.subprocess, "run", lambda *a, **k: Done())
    assert run.run_one("ss_1v08_125c", "snm", 10)["good"] is False
    Done.stdout = "snm slow_cold temp=125.0: read_snm_mv=322.76\nrow read_snm, met on the schematic: 322.8 mV\n"
    result = run.run_one("ss_1v08_125c", "snm", 10)
    assert result["good"] is True and result["figures"] == ["snm slow_cold temp=125.0: read_snm_mv=322.76"]
