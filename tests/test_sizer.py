"""Tests of the sizer (sizer/): the search on an analytic problem, the acquisition worked by hand, the
column deck's measurement on synthetic waveforms with known answers, damaged and missing ngspice
output, the substitutions (one that matches nothing must fail), the junction rescaling, the merged
copies, the deck's assembly from the real cells, and sizer/apply.py on a copy of cells/.

Only test_run_deck_without_output runs ngspice (a two-resistor deck, well under a second).
"""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizer import apply as A  # noqa: E402
from sizer import cells as C  # noqa: E402
from sizer import deck as D  # noqa: E402
from sizer import figures as F  # noqa: E402
from sizer import kriging as K  # noqa: E402
from sizer import measure as M  # noqa: E402
from sizer import run as R  # noqa: E402
from sizer import search as S  # noqa: E402
from sizer import space  # noqa: E402
from tables.ngspice import NgspiceError  # noqa: E402


# --- the search on an analytic problem ---------------------------------------------------------

X_STAR = np.array([0.4, 0.3, 0.3, 0.5, 0.6])


def analytic(points):
    """f = |u - X_STAR|^2 on the sizer's own unit cube (coordinate 0 is K_REP's integer grid, on
    which 0.4 lies: K_REP 10). Strong: u1 + u2 within 0.9 to 2.0; normal: u4 at most 0.4. The
    constrained minimum is at u1 = u2 = 0.45 (the projection of (0.3, 0.3) on u1 + u2 = 0.9) and
    u4 = 0.4: f* = 2 x 0.15^2 + 0.2^2 = 0.085, at (0.4, 0.45, 0.45, 0.5, 0.4)."""
    return [{"objective": float(np.sum((u - X_STAR) ** 2)), "g": float(u[1] + u[2]), "h": float(u[4]),
             "failed": None} for u in points]


ANALYTIC_CONS = [K.Constraint("g", 0.9, 2.0, strong=True), K.Constraint("h", high=0.4, strong=False)]
F_STAR = 0.085
TOLERANCE = 0.005   # the best feasible f of the 80 evaluations lies within 0.005 of f*


def test_analytic_constrained_minimum_in_80_evaluations():
    integer = [v.integer for v in space.VARIABLES]
    recs = S.kriging_search(analytic, space.snap, integer, ANALYTIC_CONS, n_lhs=40, n_ei=40, seed=1,
                            log=lambda s: None)
    assert len(recs) == 80
    assert [r["phase"] for r in recs].count("ei") == 40
    best = S.best_feasible(recs, ANALYTIC_CONS)
    assert best is not None
    assert F_STAR - 1e-9 <= best["values"]["objective"] <= F_STAR + TOLERANCE
    assert best["u"][0] == pytest.approx(0.4)          # K_REP's grid point of the minimum
    # every point it chose honours the grid and was not evaluated before
    us = [tuple(r["u"]) for r in recs]
    assert len(set(us)) == len(us)
    assert all(abs(space.snap(np.array(u))[0] - u[0]) < 1e-12 for u in us)


def test_latin_hypercube_is_seeded_and_stratified():
    a = S.latin_hypercube(40, 5, 1, lambda u: u)
    b = S.latin_hypercube(40, 5, 1, lambda u: u)
    c = S.latin_hypercube(40, 5, 2, lambda u: u)
    assert np.array_equal(np.array(a), np.array(b)) and not np.array_equal(np.array(a), np.array(c))
    for j in range(5):   # one point in each of the 40 strata of every coordinate
        assert sorted(np.floor(np.array(a)[:, j] * 40).astype(int)) == list(range(40))


# --- the acquisition, worked by hand -----------------------------------------------------------

def test_acquisition_worked_by_hand():
    # EI at mu 1.0, s 0.5, best 1.2: z = 0.4, phi(0.4) = 0.398942 e^-0.08 = 0.368270,
    # Phi(0.4) = 0.655422: EI = 0.5 x 0.368270 + 0.2 x 0.655422 = 0.184135 + 0.131084 = 0.315219
    ei = K.expected_improvement([1.0], [0.5], 1.2)
    assert ei[0] == pytest.approx(0.315219, abs=2e-6)
    # strong constraint 95 to 190 at mu 100, s 10: Phi(9) - Phi(-0.5) = 1 - 0.308538 = 0.691462
    ps = K.probability([100.0], [10.0], 95.0, 190.0)
    assert ps[0] == pytest.approx(0.691462, abs=2e-6)
    # normal constraint at most 3.6 at mu 3.0, s 0.6: Phi(1) = 0.841345
    pn = K.probability([3.0], [0.6], -math.inf, 3.6)
    assert pn[0] == pytest.approx(0.841345, abs=2e-6)
    # eq. 3: 0.315219 x 0.691462 x 0.841345 = 0.183381
    a = K.acquisition(ei, [ps, pn], [True, False], 0.05)
    assert a[0] == pytest.approx(0.183381, abs=5e-6)
    # III.C: a strong constraint's probability under alpha zeroes the acquisition; the same
    # probability on a normal constraint only multiplies in (0.04 x 0.315219 = 0.012609)
    low = np.array([0.04])
    assert K.acquisition(ei, [low], [True], 0.05)[0] == 0.0
    assert K.acquisition(ei, [low], [False], 0.05)[0] == pytest.approx(0.012609, abs=2e-6)
    assert K.acquisition(ei, [low], [True], 0.05, cut=False)[0] == pytest.approx(0.012609, abs=2e-6)
    # no deviation: EI is the plain improvement, the probability 1 or 0
    assert K.expected_improvement([1.0, 1.5], [0.0, 0.0], 1.2) == pytest.approx([0.2, 0.0])
    assert list(K.probability([100.0, 200.0], [0.0, 0.0], 95.0, 190.0)) == [1.0, 0.0]
    # before a feasible point exists the acquisition is the probabilities' product
    assert K.acquisition(None, [ps, pn], [True, False], 0.05)[0] == pytest.approx(0.691462 * 0.841345, abs=5e-6)


def test_a_missing_figure_leaves_its_point_out_of_that_process_only():
    recs = [{"u": np.array([0.1 * k, 0.5]), "values": {"objective": o, "g": g, "failed": f}}
            for k, (o, g, f) in enumerate([(2.0, 1.0, None), (None, 2.0, None), (3.0, None, None),
                                           (1.0, 3.0, "ngspice failed")])]
    data, missing = S.process_data(recs, ["objective", "g"])
    assert list(data["objective"][1]) == [2.0, 3.0] and missing["objective"] == 1
    assert list(data["g"][1]) == [1.0, 2.0] and missing["g"] == 1
    assert np.allclose(data["objective"][0][:, 0], [0.0, 0.2])
    with pytest.raises(ValueError):
        S.process_data(recs[:2], ["objective"])


# --- figures ------------------------------------------------------------------------------------

def test_pelgrom_sigma_margin_and_energy():
    s0 = F.SENSE_SIGMA_MV                                    # the measured point, W 1.0 um L 0.2 um
    assert F.SENSE_SIGMA_W_UM == 1.0 and F.SENSE_SIGMA_L_UM == 0.2
    assert F.sigma_mv(1.0) == pytest.approx(s0)
    assert F.sigma_mv(0.25) == pytest.approx(2 * s0)         # a quarter of the area: twice the sigma
    assert F.sigma_mv(4.0) == pytest.approx(s0 / 2)
    assert F.sigma_mv((s0 / F.SIGMA_MAX_MV) ** 2) == pytest.approx(F.SIGMA_MAX_MV)   # the budget's edge
    splits = {"sf_m40": 150.0, "sf_125": 110.0, "fs_m40": 200.0, "fs_125": 160.0}
    assert F.margin_mv(splits, 0.25) == pytest.approx(110.0 - 8 * s0)
    with pytest.raises(KeyError):
        F.margin_mv({"sf_m40": 150.0}, 1.0)
    assert F.POWER_BENCH_PJ == pytest.approx(2.335, abs=1e-3)
    assert F.model_energy_pj(0.05, 0.3, 0.6) == pytest.approx(16 * 0.05 + 0.9)
    assert F.macro_energy_pj(1.9, 1.8) == pytest.approx(F.POWER_BENCH_PJ + 0.1)


# --- the measurement, on synthetic waveforms ----------------------------------------------------

VDD = 1.2


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


def synthetic(access1=1.18, access2=1.40, split1=0.150, split2=0.120, write_ok=True):
    """Waveforms of the column deck's three cycles with known answers: WLEN crosses VDD/2 0.8 ns
    after each read's edge, SAE 1.5 ns after; Q moves 0 -> VDD in read 1 and VDD -> 0 in read 2,
    passing the 10% rail levels access1 / access2 after WLEN; each supply draws a constant current."""
    e = D.edges()
    t = np.arange(0.0, D.t_stop(), 5e-12)
    w = {"time": t}
    clk = np.zeros_like(t)
    for k, ek in enumerate(e):
        clk = np.maximum(clk, np.where((t >= ek) & (t < ek + 2e-9), VDD, 0.0))
    w["v(clk)"] = np.convolve(clk, np.ones(10) / 10, mode="same")      # 50 ps edges
    go = np.zeros_like(t)
    wlen = np.zeros_like(t)
    sae = np.zeros_like(t)
    for ek in (e[0], e[1], e[2]):
        go += ramp(t, ek + 0.3e-9, ek + 0.4e-9, 0, VDD) - ramp(t, ek + 2.5e-9, ek + 2.6e-9, 0, VDD)
        wlen += ramp(t, ek + 0.75e-9, ek + 0.85e-9, 0, VDD) - ramp(t, ek + 2.8e-9, ek + 2.9e-9, 0, VDD)
    for ek in (e[0], e[2]):
        sae += ramp(t, ek + 1.45e-9, ek + 1.55e-9, 0, VDD) - ramp(t, ek + 4.0e-9, ek + 4.1e-9, 0, VDD)
    w["v(go)"], w["v(wlen)"], w["v(sae)"] = go, wlen, sae
    w["v(done)"] = np.zeros_like(t)
    t_s1, t_s2 = e[0] + 1.5e-9, e[2] + 1.5e-9
    bl = np.full_like(t, VDD)
    blb = np.full_like(t, VDD)
    blb -= ramp(t, t_s1 - 1e-9, t_s1, 0, split1) * (t < e[1])            # read 1 (a 1): BLB falls
    bl -= ramp(t, t_s2 - 1e-9, t_s2, 0, split2) * (t >= e[2])            # read 2 (a 0): BL falls
    w["v(bl)"], w["v(blb)"] = bl, blb
    # Q: rises in read 1 (0.2 ns, 0 -> VDD), falls in read 2; the 10% levels are 0.9 of the way
    q1 = e[0] + 0.8e-9 + access1 * 1e-9 - 0.18e-9
    q2 = e[2] + 0.8e-9 + access2 * 1e-9 - 0.18e-9
    w["v(q)"] = ramp(t, q1, q1 + 0.2e-9, 0, VDD) - ramp(t, q2, q2 + 0.2e-9, 0, VDD)
    cell = np.full_like(t, VDD)
    if write_ok:
        cell -= ramp(t, e[1] + 1e-9, e[1] + 2e-9, 0, VDD)
    w["v(xc15.q)"] = cell
    w["i(vcol)"] = np.full_like(t, -1e-4)
    w["i(vrep)"] = np.full_like(t, -2e-4)
    w["i(vtim)"] = np.full_like(t, -3e-4)
    return w


def write_raw(path, w):
    names = list(w)
    n = len(w["time"])
    lines = ["Title: synthetic", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for p in range(n):
        lines.append(f" {p}\t{w[names[0]][p]:.12e}")
        lines += [f"\t{w[name][p]:.12e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def test_measure_known_answers(tmp_path):
    write_raw(tmp_path / "a.raw", synthetic())
    f = M.measure_file(tmp_path / "a.raw", VDD, D.edges())
    assert f["works"] == 1
    assert f["access1_ns"] == pytest.approx(1.18, abs=0.01)
    assert f["access2_ns"] == pytest.approx(1.40, abs=0.01)
    assert f["access_ns"] == pytest.approx(1.40, abs=0.01)             # the worse read
    assert f["split1_mv"] == pytest.approx(150.0, abs=1.0)            # positive: the data's direction
    assert f["split2_mv"] == pytest.approx(120.0, abs=1.0)
    assert f["wlen_sae1_ns"] == pytest.approx(0.7, abs=0.01)
    # energy a cycle: VDD x I x (e3 - e1) / 2 = 1.2 x 0.1 mA x 16.5 ns / 2 = 0.99 pJ (VCOL)
    span = D.edges()[3] - D.edges()[1]
    assert f["e_col_pj"] == pytest.approx(VDD * 1e-4 * span / 2 * 1e12, rel=0.01)
    assert f["e_rep_pj"] == pytest.approx(2 * f["e_col_pj"], rel=1e-6)
    assert f["e_tim_pj"] == pytest.approx(3 * f["e_col_pj"], rel=1e-6)


def test_measure_worse_read_in_both_orders(tmp_path):
    write_raw(tmp_path / "b.raw", synthetic(access1=1.60, access2=1.10))
    f = M.measure_file(tmp_path / "b.raw", VDD, D.edges())
    assert f["access_ns"] == pytest.approx(1.60, abs=0.01)
    assert f["access1_ns"] > f["access2_ns"]


def test_measure_a_failed_write_is_not_working(tmp_path):
    write_raw(tmp_path / "c.raw", synthetic(write_ok=False))
    f = M.measure_file(tmp_path / "c.raw", VDD, D.edges())
    assert f["write_right"] == 0 and f["works"] == 0


def test_measure_a_wrong_direction_split_is_negative(tmp_path):
    write_raw(tmp_path / "d.raw", synthetic(split1=-0.05))
    assert M.measure_file(tmp_path / "d.raw", VDD, D.edges())["split1_mv"] == pytest.approx(-50.0, abs=1.0)


def test_missing_output_fails(tmp_path):
    with pytest.raises(NgspiceError):
        M.measure_file(tmp_path / "nothing.raw", VDD, D.edges())


def test_garbled_output_fails(tmp_path):
    write_raw(tmp_path / "e.raw", synthetic())
    text = (tmp_path / "e.raw").read_text().splitlines()
    k = len(text) // 2
    text[k] = text[k].replace("e", "#", 1) if "e" in text[k] else text[k] + "x"
    (tmp_path / "e.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(NgspiceError):
        M.measure_file(tmp_path / "e.raw", VDD, D.edges())


def test_truncated_output_and_missing_vector_fail(tmp_path):
    write_raw(tmp_path / "f.raw", synthetic())
    text = (tmp_path / "f.raw").read_text().splitlines()
    (tmp_path / "f.raw").write_text("\n".join(text[: len(text) - 40]) + "\n")
    with pytest.raises(NgspiceError):
        M.measure_file(tmp_path / "f.raw", VDD, D.edges())
    w = synthetic()
    del w["v(sae)"]
    write_raw(tmp_path / "g.raw", w)
    with pytest.raises(M.MeasureError):
        M.measure_file(tmp_path / "g.raw", VDD, D.edges())


@pytest.mark.ngspice
def test_run_deck_without_output(tmp_path):
    deck = "* writes nothing\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="wrote no"):
        R.run_deck(tmp_path / "run", deck, ["col.raw"])


def test_log_check_lets_through_only_singular_inside_completed_stepping():
    ok = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n" \
         "Note: Dynamic gmin stepping completed\n"
    text, n = R.tolerated(ok)
    assert n == 1 and "singular" not in text
    for bad in ("Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\n"
                "Note: Dynamic gmin stepping completed\n",
                "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
                "Warning: Dynamic gmin stepping failed\n"):
        text, n = R.tolerated(bad)
        assert n == 0 and "singular" in text


# --- substitutions ------------------------------------------------------------------------------

SENSE = """* a test cell
.subckt islant_sense BL BLB PRE_N SAE Q VDD VSS
XLN1 SL  SLB TAIL VSS sg13_lv_nmos w=1.0u l=0.2u ng=1 ad=3.4e-13 as=1.7e-13 pd=2.68e-6 ps=1.34e-6 m=1
XTL  TAIL SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=2.55e-13 as=5.1e-13 pd=1.84e-6 ps=3.68e-6 m=1
XIS1 BL  SAE SL  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
.ends islant_sense
"""


def test_substitution_that_matches_nothing_fails():
    with pytest.raises(C.SubstitutionError, match="matches nothing"):
        C.set_width(SENSE, "islant_sense", "XNOPE", 1.0)
    with pytest.raises(C.SubstitutionError):
        C.set_width(SENSE, "islant_nope", "XTL", 1.0)
    with pytest.raises(C.SubstitutionError, match="matches nothing"):
        C.set_k_rep(".subckt islant_rcell RBL RBLB RWLC VDD VSSA VSS\n.ends islant_rcell\n"
                    ".subckt islant_replica RBL VDD VSS\n.ends islant_replica\n", 10)
    # sized_cells on a sense amplifier without its latch loads: XLP1 matches nothing
    texts = C.read_cells(ROOT / "cells")
    texts["islant_sense"] = SENSE
    with pytest.raises(C.SubstitutionError, match="XLP1"):
        D.sized_cells(texts, space.sizes_of(C.read_cells(ROOT / "cells")))


def test_set_width_rescales_junctions():
    t = C.set_width(SENSE, "islant_sense", "XLN1", 2.0)
    d = C.find_device(t, "islant_sense", "XLN1")
    assert d.um("w") == pytest.approx(2.0)
    assert C.spice_number(d.params["ad"]) == pytest.approx(6.8e-13, rel=1e-6, abs=0)     # 2.0 x 0.34 um
    assert d.um("pd") == pytest.approx(2 * (2.0 + 0.34))                # an end diffusion
    assert C.spice_number(d.params["as"]) == pytest.approx(3.4e-13, rel=1e-6, abs=0)     # shared, written as half
    assert d.um("ps") == pytest.approx(2.0 + 0.34)
    assert d.params["l"] == "0.2u" and d.nodes == ["SL", "SLB", "TAIL", "VSS"]
    # a folded device (islant_replica's first-cut XDN: ng=4, inner drains 0.38 um long)
    xdn = (".subckt islant_replica SAE SAEN VSS\nXDN SAE SAEN VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 "
           "ad=5.624e-13 as=7.844e-13 pd=4.48e-6 ps=6.56e-6 m=1\n.ends islant_replica\n")
    d = C.find_device(C.set_width(xdn, "islant_replica", "XDN", 5.92), "islant_replica", "XDN")
    assert C.spice_number(d.params["ad"]) == pytest.approx(1.1248e-12, rel=1e-6, abs=0)
    assert d.um("pd") == pytest.approx(2 * 2 * (1.48 + 0.38))           # two inner drains
    assert d.um("ps") == pytest.approx(2 * 2 * (1.48 + 0.34) + 2 * (1.48 + 0.38))
    with pytest.raises(C.SubstitutionError, match="0.15"):
        C.set_width(xdn, "islant_replica", "XDN", 0.4)                  # 0.1 um fingers


def test_k_rep_rewrite():
    texts = C.read_cells(ROOT / "cells")
    t = C.set_k_rep(texts["islant_replica"], 13)
    cells = C.replica_cells(t)
    assert len(cells) == 16 and C.k_rep(t) == 13
    assert [kind for _, kind, _ in cells] == ["F"] * 13 + ["L"] * 3
    ports = [p.lower() for p in C.subckts(t)["islant_rcell"].ports]
    gate = ports.index("rwlc")
    assert all(w[1 + gate] == "RWL" for _, kind, w in cells if kind == "F")
    assert all(w[1 + gate] == "VSS" for _, kind, w in cells if kind == "L")
    with pytest.raises(C.SubstitutionError):
        C.set_k_rep(texts["islant_replica"], 17)


def test_sae_driver_found_in_a_subcircuit_or_in_the_replica_logic():
    inner = (".subckt islant_sae RBL SAE VDD VSS\nXDN SAE X VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1p as=1p "
             "pd=1u ps=1u m=1\nXDP SAE X VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 ad=1p as=1p pd=1u ps=1u m=1\n"
             ".ends islant_sae\n.subckt islant_rlogic RBL SAE VDD VSS\nXS RBL SAE VDD VSS islant_sae\n"
             ".ends islant_rlogic\n")
    sub, n, p = C.sae_driver(inner)
    assert (sub, n.name, p.name) == ("islant_sae", "XDN", "XDP")
    two = inner.replace("XDP SAE", "XDP2 SAE X VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=1p as=1p pd=1u "
                                   "ps=1u m=1\nXDP SAE")
    with pytest.raises(C.SubstitutionError, match="one NMOS and one PMOS"):
        C.sae_driver(two)


def test_merged_copies_and_gate_loads():
    texts = C.read_cells(ROOT / "cells")
    k = C.k_rep(texts["islant_replica"])
    text, counts = C.merged(texts["islant_replica"], "islant_replica", "sizer_replica")
    assert sorted(counts.values()) == sorted([16, k, 16 - k])   # the dummy row, forced, load cells
    assert f"islant_rcell_x{k}" in text
    m = C.devices(text, f"islant_rcell_x{k}")
    assert all(d.params["m"] == str(k) for d in m) and len(m) == 6
    load, names = C.gate_load(texts["islant_sense"], "islant_sense", "SAE", "ld", copies=15)
    assert "XTL" in names and "XLN1" not in names
    for d in C.devices(load, "ld"):
        assert d.nodes[1] == "SAE" and d.params["m"] == "15"
        assert d.nodes[0] == d.nodes[2] == ("VSS" if d.polarity == "n" else "VDD")
    with pytest.raises(C.SubstitutionError, match="cannot be multiplied"):
        C.multiplied(texts["islant_replica"], "islant_replica", "x", 2)


# --- the deck from the real cells, and apply on a copy ------------------------------------------

def test_deck_from_the_cells(tmp_path):
    texts = C.read_cells(ROOT / "cells")
    std = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not std.is_file():
        pytest.skip("the kit's standard cells are not installed here")
    go = ROOT / "build" / "ctrl" / "islant_go.sp"
    if not go.is_file():
        pytest.skip("build/ctrl/islant_go.sp is not built (make ctrl)")
    sizes = space.sizes_of(texts)
    sizes.update(k_rep=12, w_latch_um=1.3, w_tail_um=2.0, w_wdrv_um=0.8)
    cd, subs, notes, sized = D.write_point(tmp_path / "p", texts, sizes, std)
    assert C.k_rep(sized["islant_replica"]) == 12
    ratio = C.width(texts["islant_sense"], "islant_sense", "XLP1") / C.width(texts["islant_sense"], "islant_sense", "XLN1")
    assert C.width(sized["islant_sense"], "islant_sense", "XLP2") == pytest.approx(1.3 * ratio, rel=1e-5)
    assert C.width(sized["islant_wdrv"], "islant_wdrv", "XC2") == pytest.approx(0.8)
    corners = D.corners()
    text = D.deck(D.groups(corners)[1], cd, go, D.spice_options(), sized)
    for line in ("XC15 bl blb wl15", "XSA bl blb pre_n sae q", "XREP rwl rbl vrep",
                     "XRL rbl pre_n we wen sae done wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vrep 0 islant_rlogic",
                     "XWREP rwl wbl1 wblb1 wqb1 wbl2 wblb2 wqb2 vrep",
                 ".ic v(xc15.q)=", "option temp=125", "tran "):
        assert line in text
    assert "mos_sf" in text and text.count("write ") == 2
    # a cell whose interface changed fails at once
    bad = dict(sized)
    bad["islant_sense"] = sized["islant_sense"].replace(".subckt islant_sense BL BLB PRE_N SAE Q VDD VSS",
                                                        ".subckt islant_sense BL BLB PRE_N SAE Q VDD VSSX VSS")
    with pytest.raises(C.SubstitutionError, match="VSSX"):
        D.deck(D.groups(corners)[0], cd, go, D.spice_options(), bad)


def test_apply_on_a_copy(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    before = C.read_cells(cells)
    cols = ["search", "index", "k_rep", "w_latch_um", "w_tail_um", "w_sae_p_um", "w_wdrv_um", "feasible", "best"]
    row = ["kriging", "57", "12", "1.25", "2.2", "16", "0.7", "1", "1"]
    (tmp_path / "size.csv").write_text("# generated by make size\n" + ",".join(cols) + "\n" + ",".join(row) + "\n")
    A.main(["--point", "kriging:57", "--csv", str(tmp_path / "size.csv"), "--cells", str(cells)])
    after = C.read_cells(cells)
    assert C.k_rep(after["islant_replica"]) == 12
    assert C.width(after["islant_sense"], "islant_sense", "XLN2") == pytest.approx(1.25)
    assert C.width(after["islant_sense"], "islant_sense", "XTL") == pytest.approx(2.2)
    _, n, p = C.sae_driver(after["islant_rlogic"])
    _, n0, p0 = C.sae_driver(before["islant_rlogic"])
    assert p.um("w") == pytest.approx(16.0) and n.um("w") / p.um("w") == pytest.approx(n0.um("w") / p0.um("w"), rel=1e-5)
    assert C.width(after["islant_wdrv"], "islant_wdrv", "XB2") == pytest.approx(0.7)
    was = C.width(before["islant_sense"], "islant_sense", "XTL")
    mark = "* make size (" + str(tmp_path / "size.md") + f", kriging point 57): W 2.2 um, was {was:.4g} um"
    lines = after["islant_sense"].splitlines()
    xtl = C.find_device(after["islant_sense"], "islant_sense", "XTL").line
    assert lines[xtl - 1] == mark
    # applied again, the comments are replaced, not stacked; the other files untouched
    A.main(["--point", "best:kriging", "--csv", str(tmp_path / "size.csv"), "--cells", str(cells)])
    again = C.read_cells(cells)
    assert again["islant_sense"].count("* make size (") == after["islant_sense"].count("* make size (") == 5
    assert again["islant_bitcell"] == before["islant_bitcell"]
    with pytest.raises(SystemExit):
        A.main(["--point", "kriging:3", "--csv", str(tmp_path / "size.csv"), "--cells", str(cells)])


def test_point_values_from_figures():
    from sizer import column
    prob = column.ColumnProblem.__new__(column.ColumnProblem)
    prob.model_first_cut_pj = 1.8
    fig = {"works": 1, "access_ns": 2.1, "split1_mv": 100.0, "split2_mv": 110.0,
           "e_col_pj": 0.05, "e_rep_pj": 0.3, "e_tim_pj": 0.6}
    figs = {c: dict(fig) for c in ("ss_125", "sf_m40", "sf_125", "fs_m40", "fs_125", "typ")}
    figs["fs_m40"].update(split1_mv=185.0, split2_mv=180.0)
    s0 = F.SENSE_SIGMA_MV
    sizes = dict(space.first_cut(), w_latch_um=0.25)
    v = prob.values(figs, sizes)
    assert v["objective"] == 2.1 and v["works"] == 1.0
    assert v["split_lo_fs_m40"] == 180.0 and v["split_hi_fs_m40"] == 185.0   # lesser and greater, both orders
    assert v["split_lo_sf_125"] == 100.0 and v["split_hi_sf_125"] == 110.0
    assert v["sigma_mv"] == pytest.approx(2 * s0)
    assert v["margin_mv"] == pytest.approx(100.0 - 8 * s0)
    assert v["energy_pj"] == pytest.approx(F.POWER_BENCH_PJ + 16 * 0.05 + 0.9 - 1.8)
    assert not S.feasible(v, column.CONSTRAINTS)                             # sigma twice s0, over 12 mV
    wide = (s0 / F.SIGMA_MAX_MV) ** 2 * 1.01                                  # just inside the sigma budget
    assert F.margin_mv({c: 100.0 for c in F.SPLIT_CORNERS}, wide) > 0
    assert S.feasible(prob.values(figs, dict(sizes, w_latch_um=wide)), column.CONSTRAINTS)
    figs["sf_125"]["works"] = 0
    assert not S.feasible(prob.values(figs, dict(sizes, w_latch_um=wide)), column.CONSTRAINTS)
    assert prob.values(figs, sizes, failed="ngspice: x")["failed"] == "ngspice: x"
