"""Tests of benches/onecell.py without ngspice: the non-quasi-static card and its wrapper, the
extraction's capacitors on the deck's nets, the stimulus, and the figures of a run on synthetic
tables with known answers."""
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import onecell  # noqa: E402
from onecell import OnecellError  # noqa: E402

NS = 1e-9
VDD = 1.32
KIT_CARDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models" / onecell.CARDS


def _cards(n_lines=60, extra=""):
    body = "\n".join(f"+ p{k} = {k}" for k in range(n_lines))
    return (f"* header\n.model sg13g2_lv_nmos_psp psp103va type = +1\n{body}\n{extra}\n"
            f".model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1\n+ swnqs = 'rfmode * 5.0'\n\n"
            f".model sg13g2_lv_pmos_psp psp103va type = -1\n{body}\n")


# --- the card and its wrapper ----------------------------------------------------------------------

def test_card_renamed_retyped_with_swnqs():
    text = onecell.card(_cards(), "nmos", 5)
    lines = text.splitlines()
    assert lines[0] == ".model sg13g2_lv_nmos_psp_nqs5 pspnqs103va type = +1"
    assert lines[-1] == "+ swnqs = 5" and len(lines) == 62
    assert "rf" not in text


def test_card_pmos_is_the_pmos_card():
    assert onecell.card(_cards(), "pmos", 0).splitlines()[0].startswith(".model sg13g2_lv_pmos_psp_nqs0 pspnqs103va type = -1")


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "0 cards"),
    (_cards(n_lines=10), "only"),
    (_cards().replace("+ p3 = 3", "+ swnqs = 1"), "already sets swnqs"),
], ids=["missing", "short", "has_swnqs"])
def test_card_bad_input_fails(text, message):
    with pytest.raises(OnecellError, match=message):
        onecell.card(text, "nmos", 5)


@pytest.mark.skipif(not KIT_CARDS.is_file(), reason="the kit is not installed")
def test_card_from_the_kit_keeps_its_ratings_and_expressions():
    text = onecell.card(KIT_CARDS.read_text(errors="replace"), "nmos", 5)
    assert "pspnqs103va" in text and "VGS_MAX = 1.6" in text and "pre_layout" in text
    assert text.count("\n+ swnqs") == 1


def test_wrapper_passes_geometry_and_junctions():
    text = onecell.wrapper(_cards(), "nmos", 5)
    assert text.startswith(".subckt sg13_lv_nmos_nqs5 d g s b")
    assert "pre_layout=1" in text.splitlines()[1]
    instance = [l for l in text.splitlines() if l.startswith("N1 ")][0]
    for key in ("w=w", "l=l", "as='as'", "ad='ad'", "pd='pd'", "ps='ps'", "nf='ng'", "mult='m'", "dta=trise"):
        assert key in instance
    assert "sg13g2_lv_nmos_psp_nqs5" in instance and text.endswith(".ends sg13_lv_nmos_nqs5")


@pytest.mark.parametrize("form, access, pullup, wrappers", [
    ("qs", "sg13_lv_nmos", "sg13_lv_pmos", 0),
    ("nqs0", "sg13_lv_nmos_nqs0", "sg13_lv_pmos", 1),
    ("nqs", "sg13_lv_nmos_nqs5", "sg13_lv_pmos", 1),
    ("nqs_pu", "sg13_lv_nmos_nqs5", "sg13_lv_pmos_nqs5", 2),
])
def test_form_text(form, access, pullup, wrappers):
    text = onecell.form_text(form, _cards())
    assert text.count(".subckt sg13_lv_") == wrappers
    assert re.search(rf"\.subckt islant_access .*\nX1 d g s b {access} ", text)
    assert re.search(rf"\.subckt islant_pullup .*\nX1 d g s b {pullup} ", text)


def test_form_unknown_fails():
    with pytest.raises(OnecellError, match="no form"):
        onecell.form_text("rf", _cards())


# --- the extraction's capacitors -----------------------------------------------------------------

@pytest.mark.parametrize("net, node", [
    ("BL15", "bl"), ("BLB15", "blb"), ("WL15", "wl"), ("BL3", "blx"), ("BLB14", "blbx"), ("WL0", "wl0"),
    ("xarr_xr15_xc15_q", "q"), ("xarr_xr15_xc15_qb", "qb"), ("xarr_xr4_xc15_qb", "cqb4"),
    ("xarr_xr15_xc9_q", "rq9"), ("VSS", "0"), ("VSSA", "vssa"), ("RWL", "rwl"),
    ("xarr_xr4_xc9_q", None), ("RBL", None), ("net_50_45_16_71", None),
])
def test_deck_net(net, node):
    assert onecell.deck_net(net) == node


EXTRACTED = """* islant_core, extracted by Magic
.subckt islant_core BL15 BLB15 WL15 VDD VSS
X1 BL15 WL15 xarr_xr15_xc15_q VSS sg13_lv_nmos w=0.15u l=3u
C1 BL15 xarr_xr15_xc15_q 0.5f
C2 xarr_xr15_xc15_q VDD 1.0e-15
C3 xarr_xr15_xc15_q RBL 2e-15
C4 BL15 BL3 4e-15
C5 BL3 BL4 8e-15
C6 VDD VSS 9e-15
C7 RBL xarr_xr1_xc2_q 1e-15
C8 WL15 xarr_xr15_xc15_qb 0.25f
C9 BLB15 xarr_xr15_xc15_q 0.125f
C10 xarr_xr15_xc15_q BL15 0.5f
.ends
.subckt other A B
C1 BL15 VSS 1e-12
.ends
"""


def test_loads_known_answer():
    """Kept pairs summed in either order, a deck net to a missing net moved to ground, two merged
    nets and the supplies' own capacitor dropped, another subcircuit ignored."""
    text, pairs = onecell.loads(EXTRACTED)
    assert pairs[("bl", "q")] == pytest.approx(1.0e-15, rel=1e-12, abs=0)
    assert pairs[("q", "vdd")] == pytest.approx(1.0e-15, rel=1e-12, abs=0)
    assert pairs[("0", "q")] == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert pairs[("bl", "blx")] == pytest.approx(4e-15, rel=1e-12, abs=0)
    assert ("blx", "blx") not in pairs and ("0", "vdd") not in pairs
    assert onecell.total(pairs, "q") == pytest.approx(4.125e-15, rel=1e-12, abs=0)
    assert onecell.total(pairs, "bl") == pytest.approx(5e-15, rel=1e-12, abs=0)
    assert text.count("\nCW") == len(pairs)


def test_loads_without_the_core_fails():
    with pytest.raises(OnecellError, match="no capacitor"):
        onecell.loads(EXTRACTED.replace("islant_core", "islant_other"))


def test_loads_garbled_value_fails():
    with pytest.raises(OnecellError, match="not a number"):
        onecell.loads(EXTRACTED.replace("0.5f", "0.5ff", 1))


def test_loads_missing_net_fails():
    with pytest.raises(OnecellError, match="no capacitance on wl"):
        onecell.loads(EXTRACTED.replace("C8 WL15", "C8 WL14"))


# --- stimulus ------------------------------------------------------------------------------------

def test_pwl_edges():
    line = onecell.pwl("GO", "sgo", 0, [(2e-9, 1), (1e-9, 1), (5e-9, 0)], 1.2)
    assert line == "VGO sgo 0 PWL(0 0 1e-09 0 1.1e-09 1.2 5e-09 1.2 5.1e-09 0)"


def test_schedule():
    """Each cycle starts a period after the one before; the run stops END after the last GO falls."""
    ops = [("W", 0), ("R", None), ("W", 1), ("R", None)]
    rises, stop = onecell.schedule(ops)
    assert rises[0] == onecell.START
    assert [b - a for a, b in zip(rises, rises[1:])] == pytest.approx([onecell.PERIOD[k] for k, _ in ops[:-1]])
    assert stop == pytest.approx(rises[3] + onecell.GO_READ + onecell.END)
    assert onecell.schedule(ops[:3])[1] == pytest.approx(rises[2] + onecell.GO_WRITE + onecell.END)


def test_cycles_stimulus_ends_after_the_last_read():
    sources, ops, stop = onecell.cycles_stimulus(VDD)
    rises, _ = onecell.schedule(ops)
    go_times = [float(x) for x in sources[0].split("PWL(")[1].rstrip(")").split()[::2]]
    assert go_times[-1] == pytest.approx(rises[3] + onecell.GO_READ + onecell.EDGE)
    assert stop > go_times[-1] + 1e-9


def test_cut_width():
    """GO's width is the wordline's rise delay plus the fraction of the flip, less its fall delay."""
    assert onecell.cut_width(0.5, 2 * NS, 0.35 * NS, 0.25 * NS) == pytest.approx(1.1 * NS)
    with pytest.raises(OnecellError):
        onecell.cut_width(0.1, 0.5 * NS, 0.1 * NS, 0.3 * NS)


def test_cut_width_no_sooner_than_the_wordline_can_close():
    """A cut before the wordline's own fall delay keeps GO up until the wordline is half open."""
    assert onecell.cut_width(0.5, 1.2 * NS, 0.6 * NS, 1.0 * NS) == pytest.approx(0.6 * NS)
    assert onecell.cut_width(1.0, 1.2 * NS, 0.6 * NS, 1.0 * NS) == pytest.approx(0.8 * NS)


def test_deck_cell_is_islant_bitcell():
    """The deck's cell has islant_bitcell's devices, sizes and junctions."""
    def devices(text, start):
        body = text.split(start, 1)[1].split(".ends", 1)[0]
        found = {}
        for line in body.splitlines():
            words = line.split()
            if words and words[0].upper().startswith("X"):
                keys = {k: v for k, v in (w.split("=") for w in words if "=" in w) if k in ("w", "l", "ad", "as", "pd", "ps")}
                found[words[0].upper()] = {k: float(v.replace("u", "e-6")) for k, v in keys.items()}
        return found
    cell = devices((ROOT / "cells" / "islant_bitcell.sp").read_text(), ".subckt islant_bitcell")
    deck = devices(onecell.DECK.read_text(), ".subckt onecell_bitcell")
    assert set(cell) == set(deck)
    for name in cell:
        assert deck[name] == pytest.approx(cell[name], rel=1e-9)


def test_deck_placeholders():
    body = onecell.DECK.read_text()
    for key in ("GO", "WE", "D", "IC", "TSTOP"):
        assert body.count(f"@{key}@") == 1


# --- figures ----------------------------------------------------------------------------------------

def _ramp(t, points):
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def _cycles_table(flips=(2.0, 1.5), bump=(0.1, 0.05), rise=(0.08, 0.06), high=1.635, low=-0.35):
    """The four cycles: GO at the schedule's rises, the wordline 0.3 ns after GO (50%) and 0.2 ns after
    its fall; the cell flips flips[i] ns after the wordline in write i; in the reads the 0 side's
    bitline bumps by bump and its node rises by rise; Q peaks at high early in write 0, QB dips to
    low at the end of write 1."""
    rises, stop = onecell.schedule(_ops())
    t = np.arange(0.0, stop, 5e-12)
    go, wl, q, qb, bl, blb = [], [], [(0, VDD)], [(0, 0.0)], [(0, VDD)], [(0, VDD)]
    q_level = VDD
    for k, (kind, data) in enumerate(_ops()):
        g0 = rises[k]
        width = onecell.GO_WRITE if kind == "W" else onecell.GO_READ
        go += [(g0 - 50e-12, 0), (g0 + 50e-12, VDD), (g0 + width - 50e-12, VDD), (g0 + width + 50e-12, 0)]
        w0, w1 = g0 + 0.3 * NS, g0 + width + 0.2 * NS
        wl += [(w0 - 50e-12, 0), (w0 + 50e-12, VDD), (w1 - 50e-12, VDD), (w1 + 50e-12, 0)]
        if kind == "W":
            cross = w0 + flips[k // 2] * NS
            new = data * VDD
            q += [(cross - 50e-12, q_level), (cross + 50e-12, new)]
            qb += [(cross - 50e-12, VDD - q_level), (cross + 50e-12, VDD - new)]
            q_level = new
        else:
            side = q if q_level == 0 else qb
            line = bl if q_level == 0 else blb
            i = k // 2
            line += [(w0, VDD), (w0 + 0.1 * NS, VDD + bump[i]), (w0 + 0.2 * NS, VDD)]
            side += [(w0, 0.0), (w0 + 0.3 * NS, rise[i]), (w1, rise[i]), (w1 + 0.1 * NS, 0.0)]
    q.insert(1, (onecell.START + 0.4 * NS, VDD))
    q.insert(2, (onecell.START + 0.45 * NS, high))
    q.insert(3, (onecell.START + 0.5 * NS, VDD))
    end = rises[2] + onecell.GO_WRITE + 0.3 * NS
    table = {"time": t, "v(go)": _ramp(t, sorted(go)), "v(wl)": _ramp(t, sorted(wl)),
             "v(q)": _ramp(t, sorted(q)), "v(qb)": _ramp(t, sorted(qb)),
             "v(bl)": _ramp(t, sorted(bl)), "v(blb)": _ramp(t, sorted(blb))}
    table["v(qb)"] = np.minimum(table["v(qb)"], np.where(np.abs(t - end) < 30e-12, low, 9.0))
    for k in range(15):
        table[f"v(cq{k})"] = np.zeros_like(t)
        table[f"v(cqb{k})"] = np.full_like(t, VDD)
    return table


def _ops():
    return [("W", 0), ("R", None), ("W", 1), ("R", None)]


@pytest.mark.parametrize("flips", [(2.0, 1.5), (1.5, 2.0)], ids=["slow_first", "slow_second"])
def test_cycle_figures_known_answer(flips):
    fig = onecell.cycle_figures(_cycles_table(flips=flips), _ops(), VDD)
    assert fig["found_flip"] == 1
    assert fig["flip0_ns"] == pytest.approx(flips[0], abs=1e-3)
    assert fig["flip1_ns"] == pytest.approx(flips[1], abs=1e-3)
    assert fig["flip_ns"] == pytest.approx(2.0, abs=1e-3)
    assert fig["go_wl_rise_ns"] == pytest.approx(0.3, abs=1e-3)
    assert fig["go_wl_fall_ns"] == pytest.approx(0.2, abs=1e-3)
    assert fig["write_max_v"] == pytest.approx(1.635, abs=1e-6)
    assert fig["write_min_v"] == pytest.approx(-0.35, abs=1e-6)
    assert fig["neighbour_max_v"] == pytest.approx(VDD) and fig["neighbour_min_v"] == pytest.approx(0.0)


@pytest.mark.parametrize("bump, rise", [((0.1, 0.05), (0.08, 0.06)), ((0.05, 0.1), (0.06, 0.08))],
                         ids=["first_larger", "second_larger"])
def test_cycle_figures_reads(bump, rise):
    """Read 0 disturbs Q and BL, read 1 QB and BLB; the larger of the two is printed."""
    fig = onecell.cycle_figures(_cycles_table(bump=bump, rise=rise), _ops(), VDD)
    assert fig["read0_bump_mv"] == pytest.approx(bump[0] * 1e3, abs=0.01)
    assert fig["read1_bump_mv"] == pytest.approx(bump[1] * 1e3, abs=0.01)
    assert fig["read0_rise_mv"] == pytest.approx(rise[0] * 1e3, abs=0.01)
    assert fig["read_bump_mv"] == pytest.approx(100.0, abs=0.01)
    assert fig["read_rise_mv"] == pytest.approx(80.0, abs=0.01)


def test_cycle_figures_no_flip():
    table = _cycles_table()
    table["v(q)"] = np.full_like(table["time"], VDD)
    table["v(qb)"] = np.zeros_like(table["time"])
    assert onecell.cycle_figures(table, _ops(), VDD)["found_flip"] == 0


def test_cycle_figures_no_wordline_fails():
    table = _cycles_table()
    table["v(wl)"] = np.zeros_like(table["time"])
    with pytest.raises(OnecellError, match="no full pulse"):
        onecell.cycle_figures(table, _ops(), VDD)


def test_cycle_figures_without_neighbours_fails():
    table = {k: v for k, v in _cycles_table().items() if not k.startswith("v(c")}
    with pytest.raises(OnecellError, match="neighbour"):
        onecell.cycle_figures(table, _ops(), VDD)


def test_record_table(tmp_path):
    log = tmp_path / "spec" / "onecell" / "fast_hot_temp_125.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("# extraction: bl 11.47 fF\nqs_flip_ns = 2.08\nqs_node_max_v = 1.653\n"
                   "nqs_pu_flip_ns = 2.146\nnqs_flip_ns = 2.139\nnqs_node_max_v = 1.475\n"
                   "qs_cut0_fraction = 0.5\nqs_cut0_min_v = -0.28\nnqs_cut0_fraction = 0.5\nnqs_cut0_min_v = -0.16\n")
    out = tmp_path / "onecell.md"
    onecell.record(tmp_path, out)
    text = out.read_text()
    assert "| figure | qs | nqs | nqs_pu |" in text
    assert re.search(r"\| flip, the slower write .*\| 2\.08 \| 2\.139 \| 2\.146 \|", text)
    assert re.search(r"\| highest storage node, any case, V \| 1\.653 \| 1\.475 \|  \|", text)
    assert "extraction: bl 11.47 fF" in text
    assert re.search(r"\| lowest, cut at 0\.5 of the flip, V \| -0\.28 \| -0\.16 \|  \|", text)


def test_record_bad_line_fails(tmp_path):
    log = tmp_path / "spec" / "onecell" / "typ" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("rf_flip_ns = 2.0\n")
    with pytest.raises(OnecellError, match="no form"):
        onecell.record(tmp_path, tmp_path / "x.md")
    log.unlink()
    with pytest.raises(OnecellError, match="0 command logs"):
        onecell.record(tmp_path, tmp_path / "x.md")


def test_cut_figures():
    t = np.linspace(0.0, 6 * NS, 601)
    wl = _ramp(t, [(0, 0), (1 * NS, 0), (1.1 * NS, VDD), (2 * NS, VDD), (2.1 * NS, 0), (6 * NS, 0)])
    q = _ramp(t, [(0, 0), (2 * NS, 0.4), (2.05 * NS, -0.3), (2.5 * NS, 0), (6 * NS, 0)])
    qb = _ramp(t, [(0, VDD), (1.5 * NS, 1.5), (1.6 * NS, VDD), (6 * NS, VDD)])
    table = {"time": t, "v(wl)": wl, "v(q)": q, "v(qb)": qb}
    assert onecell.cut_figures(table, VDD) == (pytest.approx(1.5), pytest.approx(-0.3), 0)
    table["v(q)"], table["v(qb)"] = qb, q
    assert onecell.cut_figures(table, VDD)[2] == 1
    table["v(wl)"] = np.minimum(wl, 0.5)
    with pytest.raises(OnecellError, match="no full pulse"):
        onecell.cut_figures(table, VDD)
