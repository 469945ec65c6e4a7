"""Tests of the core bench (benches/core.sp, R14) without ngspice: its measurement (benches/measure.py
core) on synthetic tables, its stimulus (benches/stimulus.py, bench core), and its copy of
islant_macro's wiring held to islant_macro.

The synthetic table holds the deck's own columns (read from its wrdata line). Each circuit's SAE
rises at its own time, and every bitline keeps falling after its SAE, so a split read at the other
circuit's SAE, or on the other circuit's bitlines, or with BL and BLB exchanged, reads a value
other than the known answer. Known answers are exact (piecewise-linear waves with their breakpoints
on the time grid), so 1e-3 mV catches a factor of 2 or a swapped sign.
"""
import dataclasses
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES_DIR = ROOT / "benches"
CELLS = ROOT / "cells"
sys.path.insert(0, str(BENCHES_DIR))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

import stimulus  # noqa: E402
from test_measure import (NS, VDD, Wave, build_table, clock_wave, measured_edges,  # noqa: E402
                          q_waves, run)

CORE = stimulus.BENCHES["core"]
X, MASK, BITS = stimulus.X, stimulus.MASK, stimulus.BITS
WL = 0.85                                   # ns after the measured CLK edge: bitlines start to fall
SAE = {"": 1.60, "crit_": 1.75}             # each circuit's SAE (50% point), ns after that edge
PREFIX = {"": "", "crit_": "xcrit."}        # each circuit's nodes
Q = {"": "q", "crit_": "qc"}
FIGURES = {"errors", "crit_errors", "found_sae", "found_crit_sae", "split_mv", "crit_split_mv",
           "split_min_mv", "crit_split_min_mv", "split_vs_crit_pct"}


def _core_table(folder, splits, sae_missing=(), wrong_side=(), q_stuck=(), drop=(), end=None):
    """The core bench's table. splits: {copy: {column: split in mV at that copy's SAE}}, 150 mV
    where not given. In each column the side that the data discharges (BLB for a 1) falls
    linearly from WL, through VDD - split at the copy's SAE, on to 4 ns, and is restored by 4.5 ns;
    wrong_side: {(copy, column)} whose other side falls. q_stuck: {(copy, bit)} whose Q never moves."""
    m = measured_edges(CORE)[0]
    waves = {"v(clk)": clock_wave(CORE)}
    for copy, prefix in PREFIX.items():
        sae = SAE[copy]
        waves[f"v({prefix}sae)"] = (Wave(0.0) if copy in sae_missing
                                    else Wave(0.0).to(m + sae * NS, VDD, 0.1 * NS).to(m + 3.9 * NS, 0.0))
        for c in range(BITS):
            split = splits.get(copy, {}).get(c, 150.0) * 1e-3
            bl, blb = Wave(VDD), Wave(VDD)
            falling = blb if X >> c & 1 else bl
            if (copy, c) in wrong_side:
                falling = bl if falling is blb else blb
            slope = split / (sae - WL)                               # V/ns
            falling.line(m + WL * NS, VDD).line(m + 4.0 * NS, VDD - slope * (4.0 - WL))
            falling.line(m + 4.5 * NS, VDD)
            waves[f"v({prefix}bl{c})"], waves[f"v({prefix}blb{c})"] = bl, blb
        qs = q_waves(CORE, CORE.latch, lambda index, c, copy=copy: None if (copy, c) in q_stuck else 2.0 * NS)
        waves |= {f"v({Q[copy]}{c})": qs[f"v(q{c})"] for c in range(BITS)}
    build_table(folder / "core.txt", "core", waves, CORE.stop(), drop, end)


# --- the bench's cycle and stimulus ----------------------------------------------------------

def test_core_bench_is_one_read_of_row_15():
    assert [op.kind for op in CORE.ops] == ["R"] and CORE.ops[0].addr == 15
    assert CORE.reads() == [(0, X, MASK)] and CORE.latch == ~X & MASK and CORE.deck == "core"
    assert CORE.preload == {r: X if r == 15 else ~X & MASK for r in range(16)}
    assert X >> 15 & 1                     # the critical column reads a 1: its BLB falls


def _ic(text):
    """{node: level} of every .ic in a stimulus text."""
    return dict(re.findall(r"v\(([^)]+)\)=(\{[^}]*\}|\S+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".ic"))))


def test_core_stimulus_preloads_the_whole_drawn_array():
    ic = _ic(stimulus.deck_text(CORE))
    for r in range(16):
        word = X if r == 15 else ~X & MASK
        for c in range(BITS):
            node = f"xcore.xarr.xr{r}.xc{c}"
            assert ic[f"{node}.q"] == f"{{vdd*{word >> c & 1}}}", node
            assert ic[f"{node}.qb"] == f"{{vdd*{1 - (word >> c & 1)}}}", node
    assert ic["xcore.xarr.xr15.xc15.q"] == "{vdd*1}" and ic["xcore.xarr.xr14.xc15.q"] == "{vdd*0}"
    assert ic["vssa"] == "0" and ic["xper.xdec.vwl"] == "{vdd}"
    assert all(ic[f"xper.xsa{c}.qi"] == f"{{vdd*{~X >> c & 1}}}" for c in range(BITS))


def test_core_stimulus_preloads_the_critical_deck_as_the_read_bench_does():
    """The critical deck beside the core holds what the read bench's does: the same .ic lines, on
    the same kind of critical deck (schematic or generated from the extraction)."""
    core = {k: v for k, v in _ic(stimulus.deck_text(CORE)).items() if k.startswith("xcrit.")}
    read = _ic(stimulus.deck_text(dataclasses.replace(stimulus.BENCHES["read"], deck=stimulus.CORE_CRIT)))
    assert core == read and len(core) == 2 * (16 + 15 + 15) + 2 + 16
    # every core node outside xcrit is the drawn core's or its periphery's
    others = [k for k in _ic(stimulus.deck_text(CORE)) if not k.startswith("xcrit.")]
    assert len(others) == 2 * 256 + 2 + 16
    assert all(k.startswith(("xcore.xarr.", "xper.")) or k == "vssa" for k in others)


def _joined(text):
    return [line.split() for line in re.sub(r"\n\+", " ", text).splitlines() if line.strip() and line[0] != "*"]


def test_core_deck_wires_core_and_periphery_as_islant_macro():
    """benches/core.sp's XCORE, XPER and XCDONE are islant_macro's body, its ports mapped to the
    deck's nets and its inner nets kept by name (lower case)."""
    macro = _joined((CELLS / "islant_macro.sp").read_text())
    head = next(i for i, w in enumerate(macro) if w[0].lower() == ".subckt" and w[1] == "islant_macro")
    tail = next(i for i, w in enumerate(macro) if w[0].lower() == ".ends" and i > head)
    ports = macro[head][2:]
    deck = {w[0].upper(): w for w in _joined((BENCHES_DIR / "core.sp").read_text())}
    nets = ([f"a_i{b}" for b in range(4)] + [f"d_i{b}" for b in range(BITS)] + ["we_i", "go", "done"]
            + [f"q{c}" for c in range(BITS)])
    mapping = dict(zip(ports, ["vddm", "0"] + nets))
    assert len(ports) == len(mapping) == 2 + len(nets)
    body = macro[head + 1:tail]
    assert {w[0].upper() for w in body} == {"XCORE", "XPER", "XCDONE"}
    for words in body:
        want = [mapping.get(word, word.lower()) for word in words[1:]]
        assert [word.lower() for word in deck[words[0].upper()][1:]] == want, words[0]


def test_core_deck_includes_the_critical_deck_that_its_stimulus_preloads():
    """One of the two critical decks, the one whose nodes stimulus.CORE_CRIT names."""
    includes = re.findall(r"(?m)^\.include\s+(islant_crit\S*\.sp)\s*$", (BENCHES_DIR / "core.sp").read_text())
    want = {"crit": "islant_crit.sp", "critext": "islant_crit_ext.sp"}[stimulus.CORE_CRIT]
    assert includes == [want]


def test_core_deck_crit_copy_has_its_own_go_and_outputs():
    deck = {w[0].upper(): w for w in _joined((BENCHES_DIR / "core.sp").read_text())}
    assert deck["XCRIT"][-1] == "islant_crit" and deck["XCRIT"][1:3] == ["vddm", "0"]
    assert deck["XCRIT"][-18:-1] == ["done_c"] + [f"qc{c}" for c in range(BITS)]
    assert deck["XGOC"][1:6] == ["clk", "rst_n", "me", "done_c", "go_c"]
    assert deck["XGO"][1:6] == ["clk", "rst_n", "me", "done", "go"]


# --- the measurement ---------------------------------------------------------------------------

@pytest.mark.parametrize("core_mv, crit_mv, pct", [(100.0, 80.0, 25.0), (80.0, 100.0, 20.0)],
                         ids=["core_higher", "crit_higher"])
def test_core_known_answer_both_orders(core_mv, crit_mv, pct, tmp_path, monkeypatch, capsys):
    _core_table(tmp_path, {"": {15: core_mv}, "crit_": {15: crit_mv}})
    rc, found, _ = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 0 and set(found) == FIGURES
    want = {"errors": 0, "crit_errors": 0, "found_sae": 1, "found_crit_sae": 1, "split_mv": core_mv,
            "crit_split_mv": crit_mv, "split_min_mv": core_mv, "crit_split_min_mv": crit_mv,
            "split_vs_crit_pct": pct}
    for name, value in want.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("core_least, crit_least", [(3, 12), (12, 3)])
def test_core_least_split_over_the_columns_both_orders(core_least, crit_least, tmp_path, monkeypatch, capsys):
    """The least column differs between the circuits, and each takes its own; column 15's split is
    still the critical one."""
    _core_table(tmp_path, {"": {15: 100.0, core_least: 60.0, crit_least: 70.0},
                           "crit_": {15: 90.0, crit_least: 50.0, core_least: 55.0}})
    rc, found, _ = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["split_min_mv"] == pytest.approx(60.0, abs=1e-3)
    assert found["crit_split_min_mv"] == pytest.approx(50.0, abs=1e-3)
    assert found["split_mv"] == pytest.approx(100.0, abs=1e-3)
    assert found["crit_split_mv"] == pytest.approx(90.0, abs=1e-3)


def test_core_swapped_bitline_gives_a_negative_split(tmp_path, monkeypatch, capsys):
    """The drawn core's BL15 falls where the data (a 1) leaves it high: its split is negative, and
    the agreement is reckoned from it."""
    _core_table(tmp_path, {"": {15: 100.0}, "crit_": {15: 80.0}}, wrong_side={("", 15)})
    rc, found, _ = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["split_mv"] == pytest.approx(-100.0, abs=1e-3)
    assert found["split_min_mv"] == pytest.approx(-100.0, abs=1e-3)
    assert found["split_vs_crit_pct"] == pytest.approx(225.0, abs=1e-3)


def test_core_critical_deck_split_against_the_data_leaves_the_agreement_out(tmp_path, monkeypatch, capsys):
    _core_table(tmp_path, {"": {15: 100.0}, "crit_": {15: 80.0}}, wrong_side={("crit_", 15)})
    rc, found, _ = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["crit_split_mv"] == pytest.approx(-80.0, abs=1e-3)
    assert "split_vs_crit_pct" not in found and found["split_mv"] == pytest.approx(100.0, abs=1e-3)


@pytest.mark.parametrize("copy", ["", "crit_"])
def test_core_missing_sae_leaves_its_figures_out(copy, tmp_path, monkeypatch, capsys):
    _core_table(tmp_path, {"": {15: 100.0}, "crit_": {15: 80.0}}, sae_missing={copy})
    rc, found, _ = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found[f"found_{copy}sae"] == 0
    gone = {f"{copy}split_mv", f"{copy}split_min_mv", "split_vs_crit_pct"}
    assert set(found) == FIGURES - gone
    other = "crit_" if copy == "" else ""
    assert found[f"found_{other}sae"] == 1
    assert found[f"{other}split_mv"] == pytest.approx(100.0 if other == "" else 80.0, abs=1e-3)


@pytest.mark.parametrize("copy, bit", [("", 4), ("crit_", 9)])
def test_core_errors_are_each_circuits_own(copy, bit, tmp_path, monkeypatch, capsys):
    _core_table(tmp_path, {}, q_stuck={(copy, bit)})
    rc, found, _ = run("core", tmp_path, monkeypatch, capsys)
    other = "crit_" if copy == "" else ""
    assert rc == 0 and found[f"{copy}errors"] == 1 and found[f"{other}errors"] == 0


@pytest.mark.parametrize("name", ["v(sae)", "v(xcrit.sae)", "v(bl15)", "v(xcrit.blb15)", "v(blb3)",
                                  "v(q3)", "v(qc12)", "v(clk)"])
def test_core_missing_column_fails(name, tmp_path, monkeypatch, capsys):
    _core_table(tmp_path, {}, drop={name})
    rc, found, err = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 1 and f"no column {name}" in err


@pytest.mark.parametrize("short_ns", [5.0, 0.15], ids=["inside_the_cycle", "just_short"])
def test_core_truncated_table_fails(short_ns, tmp_path, monkeypatch, capsys):
    _core_table(tmp_path, {}, end=CORE.stop() - short_ns * NS)
    rc, found, err = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "the run ends" in err and found == {}


def test_core_garbled_line_fails(tmp_path, monkeypatch, capsys):
    _core_table(tmp_path, {})
    path = tmp_path / "core.txt"
    lines = path.read_text().splitlines()
    words = lines[100].split()
    words[5] = "1.2.3e-1"
    lines[100] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    rc, found, err = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "not a number" in err and found == {}


def test_core_missing_table_fails(tmp_path, monkeypatch, capsys):
    rc, found, err = run("core", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no such table" in err and found == {}


# --- the operating-point guesses of the drawn core (benches/nodeset.py) --------------------------

EXTRACTED = """* islant_core, extracted by Magic
.subckt islant_core BL0 BLB0 WL0 VDD VSSA VSS
X0 BL0 WL0 xarr_xr0_xc0_q VSS sg13_lv_nmos ad=55.5f pd=0.74u w=0.15u l=3u
X1 VSSA VSSA net_50_45_8_69 VSS sg13_lv_nmos w=0.15u l=0.13u
+ pre_layout=0
Cw0 xarr_xr0_xc0_qb VSS 1e-16
Rw0 BLB0 blb0_a 1.5
.ends islant_core
"""


def test_extracted_nets_known_answer(tmp_path):
    import nodeset
    path = tmp_path / "islant_core.spice"
    path.write_text(EXTRACTED)
    assert nodeset.extracted_nets(path) == {
        "bl0", "blb0", "wl0", "vdd", "vssa", "vss", "xarr_xr0_xc0_q", "net_50_45_8_69",
        "xarr_xr0_xc0_qb", "blb0_a"}


def test_extracted_nets_missing_or_empty_fails(tmp_path):
    import nodeset
    from tables.ngspice import NgspiceError
    with pytest.raises(NgspiceError):
        nodeset.extracted_nets(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(NgspiceError):
        nodeset.extracted_nets(tmp_path / "empty.spice")


def test_drawn_only_keeps_the_extractions_nets_and_everything_outside():
    import nodeset
    values = {"xcore.xarr.xr0.xc0.q": 1.0, "xcore.xrep.xf0.qb": 1.2, "xcore.vssa": 0.0,
              "xper.xsa0.qi": 0.0, "xcrit.xcore.xarr_xr0_xc0_q": 1.0, "xcorex.n": 0.5}
    nets = {"xarr_xr0_xc0_q", "vssa", "net_50_45_8_69"}
    assert nodeset.drawn_only(values, "xcore", nets) == {
        "xcore.xarr.xr0.xc0.q": 1.0, "xcore.vssa": 0.0, "xper.xsa0.qi": 0.0,
        "xcrit.xcore.xarr_xr0_xc0_q": 1.0, "xcorex.n": 0.5}


def test_named_only_drops_the_nets_magic_named_by_place():
    import nodeset
    values = {"xcrit.xcore.net_50_45_16_71": 1.2, "xcore.net_50_48_1_44": 1.2, "net_3_4": 0.0,
              "xb_clk0.net1": 1.2, "xgo.x_1_.net10": 0.0, "xcrit.xcore.xarr_xr15_xc15_q": 1.2,
              "xper.net_en": 0.0, "xcrit.xcore.xld3_q": 0.0}
    assert nodeset.named_only(values) == {
        "xb_clk0.net1": 1.2, "xgo.x_1_.net10": 0.0, "xcrit.xcore.xarr_xr15_xc15_q": 1.2,
        "xper.net_en": 0.0, "xcrit.xcore.xld3_q": 0.0}
