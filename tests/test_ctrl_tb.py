"""Tests of ctrl/tb/run.py, the controller bench's script: its reading of the Icarus logs, how it
adds the RTL's and the netlist's reset figures, and that it fails when a simulation can't run.

Cases (tests/cases/):
  ctrl_tb_random.log        the log of ctrl/tb/ctrl_tb.sv (vvp), random mode, seed 1, 2000 cycles,
                            around the first version of model/islant_macro.sv at its defaults
  ctrl_reset_netlist.log    the log of ctrl/tb/ctrl_reset_tb.sv on make ctrl's netlist, same model
Garbled and truncated logs are made from them in the tests.
"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("ctrl_tb_run", ROOT / "ctrl" / "tb" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def bench_log():
    return (CASES / "ctrl_tb_random.log").read_text()


def reset_log():
    return (CASES / "ctrl_reset_netlist.log").read_text()


def test_bench_log_known_values():
    v = run.parse_results(bench_log(), "ctrl_tb", run.BENCH_RESULTS)
    assert v["failures"] == 0
    assert v["cycles"] == 2000
    assert v["reads_checked"] == 649
    assert v["writes"] == 706
    assert v["writes_read_back"] == 350
    assert v["period_ns"] == pytest.approx(3.970, abs=1e-9)
    assert v["min_cycle_ns"] == pytest.approx(3.300, abs=1e-9)


def test_reset_log_known_values():
    v = run.parse_results(reset_log(), "ctrl_reset_tb", run.RESET_RESULTS)
    assert v == {"reset_unknowns": 0, "reset_r6_failures": 0, "reset_go_to_a_ns": pytest.approx(18.745)}


def test_failures_are_read_not_defaulted():
    text = bench_log().replace("result failures = 0", "result failures = 7284")
    assert run.parse_results(text, "ctrl_tb", run.BENCH_RESULTS)["failures"] == 7284


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("result failures = 0", "result failures = zero"),     # garbled value
    lambda t: t.replace("result failures = 0", "result failures 0"),          # garbled line
    lambda t: t.replace("result failures = 0\n", ""),                         # a result missing
    lambda t: t.replace("ctrl_tb: end\n", ""),                                # no end line
    lambda t: t.split("result period_ns")[0],                                 # cut short
    lambda t: t.replace("result cycles = 2000", "result cycles = 2000\nresult cycles = 2000"),
    lambda t: t.replace("result cycles = 2000", "result cycles = 2000\nresult failurez = 0"),
    lambda t: t + "result failures = 0\n",                                    # after the end
    lambda t: "",                                                             # empty
], ids=["value", "line", "missing", "no_end", "truncated", "twice", "unknown", "after_end", "empty"])
def test_damaged_bench_log_fails(damage):
    with pytest.raises(run.BenchError):
        run.parse_results(damage(bench_log()), "ctrl_tb", run.BENCH_RESULTS)


def test_other_bench_log_is_not_taken():
    # The reset bench's log read as the main bench's: its end line and results are not there.
    with pytest.raises(run.BenchError):
        run.parse_results(reset_log(), "ctrl_tb", run.BENCH_RESULTS)


def test_combine_reset_adds_and_takes_the_least_in_both_orders():
    a = {"reset_unknowns": 21, "reset_r6_failures": 2, "reset_go_to_a_ns": 0.5}
    b = {"reset_unknowns": 0, "reset_r6_failures": 1, "reset_go_to_a_ns": 19.0}
    for rtl, net in ((a, b), (b, a)):
        c = run.combine_reset(rtl, net)
        assert c["reset_unknowns"] == 21
        assert c["reset_r6_failures"] == 3
        assert c["reset_go_to_a_ns"] == 0.5
    c = run.combine_reset(a, b)
    assert (c["reset_unknowns_rtl"], c["reset_unknowns_netlist"]) == (21, 0)


def test_negative_go_to_a_is_kept():
    # An address bit that moves before GO falls gives a negative time: it must not turn positive.
    a = {"reset_unknowns": 0, "reset_r6_failures": 1, "reset_go_to_a_ns": -0.2}
    b = {"reset_unknowns": 0, "reset_r6_failures": 0, "reset_go_to_a_ns": 19.0}
    assert run.combine_reset(b, a)["reset_go_to_a_ns"] == -0.2


def test_missing_model_fails(tmp_path, capsys):
    rc = run.main(["--out", str(tmp_path), "--model", str(tmp_path / "nomodel.sv"), "--only", "bench"])
    assert rc == 1
    assert "missing" in capsys.readouterr().err


def test_model_that_does_not_compile_fails(tmp_path, capsys):
    bad = tmp_path / "bad_model.sv"
    bad.write_text("module islant_macro_model (input logic GO; endmodule\n")
    rc = run.main(["--out", str(tmp_path), "--model", str(bad), "--only", "bench"])
    assert rc == 1
    assert "exited" in capsys.readouterr().err


def test_stale_netlist_fails(tmp_path, capsys):
    # A netlist older than the RTL: the reset test must not run on it.
    rtl = tmp_path / "islant_ctrl.sv"
    net = tmp_path / "islant_ctrl.v"
    net.write_text("module islant_ctrl; endmodule\n")
    rtl.write_text((ROOT / "rtl" / "islant_ctrl.sv").read_text())
    import os
    os.utime(net, (1_000_000, 1_000_000))
    rc = run.main(["--out", str(tmp_path), "--rtl", str(rtl), "--netlist", str(net), "--only", "reset"])
    assert rc == 1
    assert "older" in capsys.readouterr().err
