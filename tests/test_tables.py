"""Tests of make tables' measuring code (tables/), on synthetic curves with known answers and on
damaged ngspice output in tests/cases/tables_*. Only test_ngspice_smoke_one_deck runs ngspice
(marked ngspice; it runs by default and fails if ngspice or the kit is missing).

Cases (tests/cases/):
  tables_good_raw.txt       a real ngspice-45 ASCII raw file: nmos W 1 L 0.13 typ, VDS 0.6 V, 11 points
  tables_truncated_raw.txt  the same cut off inside point 5
  tables_garbled_raw.txt    the same with one value damaged ('-3.78499887#030390e-06')
  tables_empty_raw.txt      an empty file
  tables_error.log      ngspice's log of a deck naming an unknown subcircuit
  tables_opfail.log     a log where gmin and source stepping failed and ngspice fell back to a
                        transient op (toolnotes: such a point is not to be trusted)
  tables_recovered.log  a log where gmin stepping failed and source stepping then converged
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tables import decks, measure  # noqa: E402
from tables.make_tables import do_run, measure_dc, TableError  # noqa: E402
from tables.ngspice import NgspiceError, check_log, read_raw_ascii, run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
UT = 0.025852  # kT/q at 300 K


# ------------------------------------------------------------------ (1) gm, gm/ID, gds

def test_gm_over_id_exponential_is_one_over_n_ut():
    """Subthreshold ID = I0 exp(VGS / (n UT)): gm/ID = 1/(n UT) exactly. On the tables' 10 mV grid
    central differences are within 1.5% of it (sinh(h/nUT)/(h/nUT)); the test allows 2.5% inside
    and 5% at the one-sided ends, so a factor of 2 (or of ln 10, or a wrong step) is caught."""
    n = 1.3
    vgs = np.arange(0, 0.401, 0.01)
    id_ = 1e-12 * np.exp(vgs / (n * UT))
    gm, gmid = measure.gm_and_gm_over_id(vgs, id_)
    want = 1.0 / (n * UT)  # 29.75 /V
    assert np.all(np.abs(gmid[1:-1] / want - 1) < 0.025)
    assert np.all(np.abs(gmid / want - 1) < 0.05)
    assert np.allclose(gm, gmid * id_)


def test_gm_of_square_law_is_exact():
    """ID = K (VGS - VT)^2 above VT: second-order differences are exact on a quadratic, ends too."""
    k, vt = 2e-4, 0.3
    vgs = np.arange(0.4, 1.2001, 0.01)
    gm, gmid = measure.gm_and_gm_over_id(vgs, k * (vgs - vt) ** 2)
    assert np.allclose(gm, 2 * k * (vgs - vt), rtol=1e-9)
    assert np.allclose(gmid, 2 / (vgs - vt), rtol=1e-9)


def test_gm_over_id_refuses_non_positive_current():
    vgs = np.arange(0, 0.1, 0.01)
    id_ = np.linspace(-1e-12, 1e-9, vgs.size)
    with pytest.raises(measure.MeasureError):
        measure.gm_and_gm_over_id(vgs, id_)


def test_gds_central_difference():
    """ID = I (1 + lambda VDS) at each VGS: gds = I lambda, from sweeps at VDS -/+ dV."""
    i = np.array([1e-9, 1e-6, 1e-4])
    lam, vds, dv = 0.3, 0.6, 0.01
    gds = measure.gds_central(i * (1 + lam * (vds - dv)), i * (1 + lam * (vds + dv)), dv)
    assert np.allclose(gds, i * lam, rtol=1e-9)


# ------------------------------------------------------------------ (2) Vth

def linear_region_curve(vgs, vt, vds, s=0.04, u1=0.30, c_rel=0.1, k=5e-4):
    """A linear-region transfer curve whose maximum-gm tangent meets ID = 0 at VT + VDS/2:
    ID = K VDS s ln(1 + exp(u/s)) with u = VGS - VT - VDS/2 (weak to strong inversion, gm rising)
    up to u1, then a mobility-like fall of gm: ID(u1) + g1 (u - u1) - c (u - u1)^2. gm is largest
    at u1, where the tangent's intercept is u = s ln(1 + exp(-u1/s)) ~ 2e-5 V from 0."""
    u = vgs - vt - vds / 2
    kv = k * vds
    sp = lambda x: s * np.logaddexp(0, x / s)  # noqa: E731
    g1 = kv / (1 + np.exp(-u1 / s))
    id_ = np.where(u <= u1, kv * sp(u), kv * sp(u1) + g1 * (u - u1) - c_rel * kv * (u - u1) ** 2)
    return id_


@pytest.mark.parametrize("vt", [0.23, 0.415, 0.531])
def test_vth_max_gm_finds_known_threshold(vt):
    vds = 0.05
    vgs = np.arange(0, 1.2001, 0.01)
    vth, vg_max, gm_max = measure.vth_max_gm(vgs, linear_region_curve(vgs, vt, vds), vds)
    # within 2 mV: forgetting the VDS/2 term would be 25 mV off, a sign error 50 mV
    assert abs(vth - vt) < 0.002
    assert abs(vg_max - (vt + vds / 2 + 0.30)) < 0.015
    assert gm_max > 0


def test_vth_raises_when_gm_peaks_at_the_end():
    """A sweep that stops before the maximum of gm cannot give a max-gm threshold."""
    vgs = np.arange(0, 0.5001, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.vth_max_gm(vgs, linear_region_curve(vgs, 0.415, 0.05), 0.05)


# ------------------------------------------------------------------ (3) FO4 edges

def logistic(t, tc, tau, vdd, rising):
    x = vdd / (1 + np.exp(-(t - tc) / tau))
    return x if rising else vdd - x


def inverter_waveforms(td_rise, td_fall, tau_r, tau_f, vdd=1.2, input_first_rising=True):
    """Input: one rising and one falling edge (50% at 200 and 800 ps, either order); output: the
    inverse, its 50% points td later. Non-uniform time steps, like ngspice's."""
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(0.2e-12, 1.0e-12, 2000))
    t = t[t < 1.4e-9]
    t1, t2 = 200e-12, 800e-12
    tin = 15e-12
    if input_first_rising:
        vin = np.minimum(logistic(t, t1, tin, vdd, True), logistic(t, t2, tin, vdd, False))
        # output falls after t1 (td_fall), rises after t2 (td_rise)
        vout = np.maximum(logistic(t, t1 + td_fall, tau_f, vdd, False),
                          logistic(t, t2 + td_rise, tau_r, vdd, True))
    else:
        vin = np.maximum(logistic(t, t1, tin, vdd, False), logistic(t, t2, tin, vdd, True))
        vout = np.minimum(logistic(t, t1 + td_rise, tau_r, vdd, True),
                          logistic(t, t2 + td_fall, tau_f, vdd, False))
    return t, vin, vout


@pytest.mark.parametrize("first_rising", [True, False])
@pytest.mark.parametrize("td_rise,td_fall", [(45e-12, 30e-12), (30e-12, 45e-12)])
def test_inverter_delays_both_orders(td_rise, td_fall, first_rising):
    """Rise slower than fall, then fall slower than rise, each with the input's rising edge first
    and then its falling edge first: a swapped edge shows as a 15 ps error."""
    tau_r, tau_f = 12e-12, 8e-12
    t, vin, vout = inverter_waveforms(td_rise, td_fall, tau_r, tau_f, input_first_rising=first_rising)
    d = measure.inverter_delays(t, vin, vout, 1.2)
    assert d["tp_rise"] == pytest.approx(td_rise, abs=0.05e-12)
    assert d["tp_fall"] == pytest.approx(td_fall, abs=0.05e-12)
    assert d["tp_avg"] == pytest.approx(0.5 * (td_rise + td_fall), abs=0.05e-12)
    # 10%-90% of a logistic is 2 tau ln 9
    assert d["tr_out"] == pytest.approx(2 * tau_r * np.log(9), rel=0.01)
    assert d["tf_out"] == pytest.approx(2 * tau_f * np.log(9), rel=0.01)


def test_inverter_delays_raise_on_missing_output_edge():
    t, vin, vout = inverter_waveforms(45e-12, 30e-12, 12e-12, 8e-12)
    stuck = np.where(t > 500e-12, 0.0, vout)  # output never rises again
    with pytest.raises(measure.MeasureError):
        measure.inverter_delays(t, vin, stuck, 1.2)


def test_inverter_delays_raise_on_non_inverting_stage():
    t, vin, _ = inverter_waveforms(45e-12, 30e-12, 12e-12, 8e-12)
    with pytest.raises(measure.MeasureError):
        measure.inverter_delays(t, vin, np.roll(vin, 40), 1.2)


def test_inverter_delays_raise_on_unsettled_output():
    """An output that has not reached its rail when the next edge starts is not an FO4 edge."""
    t, vin, vout = inverter_waveforms(45e-12, 30e-12, 12e-12, 8e-12)
    half_way = np.where(t < 175e-12, 0.8, vout)  # 0.8 V, not 1.2 V, as the input starts
    with pytest.raises(measure.MeasureError):
        measure.inverter_delays(t, vin, half_way, 1.2)


# ------------------------------------------------------------------ (4) ngspice output

def test_good_raw_file_parses():
    r = read_raw_ascii(CASES / "tables_good_raw.txt", expect_vars=("v(g)", "v(d)", "i(vd)"), expect_points=11)
    assert np.allclose(r["v(g)"], np.arange(11) * 0.12)
    assert np.allclose(r["v(d)"], 0.6)
    assert r["i(vd)"][10] == pytest.approx(-3.525157107010580e-04)


@pytest.mark.parametrize("case", ["tables_truncated_raw.txt", "tables_garbled_raw.txt", "tables_empty_raw.txt"])
def test_damaged_raw_file_raises(case):
    with pytest.raises(NgspiceError):
        read_raw_ascii(CASES / case)


def test_raw_file_with_wrong_point_count_raises():
    with pytest.raises(NgspiceError):
        read_raw_ascii(CASES / "tables_good_raw.txt", expect_points=121)


@pytest.mark.parametrize("case", ["tables_error.log", "tables_opfail.log"])
def test_failed_ngspice_log_raises(case):
    with pytest.raises(NgspiceError):
        check_log((CASES / case).read_text(), case)


def test_recovered_operating_point_log_passes():
    check_log((CASES / "tables_recovered.log").read_text(), "tables_recovered.log")


def _fake_ngspice(tmp_path, body):
    exe = tmp_path / "fake_ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(0o755)
    return str(exe)


def test_run_deck_raises_when_ngspice_fails(tmp_path):
    exe = _fake_ngspice(tmp_path, "echo 'Error: something'; exit 1")
    with pytest.raises(NgspiceError, match="status 1"):
        run_deck(tmp_path / "run", "* deck\n.end\n", ["lin.raw"], exe=exe)


def test_run_deck_raises_when_output_missing(tmp_path):
    """ngspice exits 0 but writes nothing: an old file of an earlier run must not stand in."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "lin.raw").write_text((CASES / "tables_good_raw.txt").read_text())  # stale
    exe = _fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(NgspiceError, match="wrote no lin.raw"):
        run_deck(run, "* deck\n.end\n", ["lin.raw"], exe=exe)


def test_run_deck_raises_on_truncated_output(tmp_path):
    exe = _fake_ngspice(tmp_path, f"cp {CASES / 'tables_truncated_raw.txt'} lin.raw; exit 0")
    with pytest.raises(NgspiceError, match="truncated"):
        run_deck(tmp_path / "run", "* deck\n.end\n", ["lin.raw"], exe=exe)


def test_measure_dc_refuses_wrong_drain_bias():
    """The drain must sit where the deck meant it: a sweep at the wrong VDS is refused."""
    run = decks.DcRun("nmos", 1.0, 0.13, "typ")
    n = decks.vgs_points(run.vdd)
    vgs = np.arange(n) * decks.VGS_STEP
    raws = {}
    for fname, vds in run.sweeps():
        raws[fname] = {"v(v-sweep)": vgs, "v(g)": vgs, "v(d)": np.full(n, 0.6),
                       "i(vd)": -1e-12 * np.exp(vgs / 0.04)}
    with pytest.raises(TableError):
        measure_dc(run, raws)


def test_deck_writes_geometry_in_the_netlist_not_by_alterparam():
    text = decks.DcRun("pmos", 0.15, 3.0, "slow_cold").deck()
    assert "alterparam" not in text
    assert "sg13_lv_pmos w=0.15u l=3u" in text
    assert "mos_ss" in text and ".temp -40" in text
    assert "ad=5.1e-14" in text and "pd=9.8e-07" in text


# ------------------------------------------------------------------ smoke: one real deck

@pytest.mark.ngspice
def test_ngspice_smoke_one_deck(tmp_path):
    """One real deck (nmos W 1 L 0.13 at typ) through ngspice and the whole measuring path."""
    res = do_run(decks.DcRun("nmos", 1.0, 0.13, "typ"), tmp_path, None)
    vth = res["vth"][0]
    assert 0.3 < vth < 0.7
    full = res["bias"]["full"]
    idw_on = full["id"][-1] / 1.0  # A per um at VGS = VDS = 1.2 V
    assert 100e-6 < idw_on < 1000e-6
    assert 0 < res["ioff"] < 1e-9
    assert np.all(full["gds"][60:] > 0)
    assert (tmp_path / "runs" / "nmos_w1_l0.13_typ" / ".spiceinit").read_text().count("osdi ") == 4
