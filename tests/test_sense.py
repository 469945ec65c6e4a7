"""Tests of the read path's measurements, without ngspice: the sense bench's offset and resolution
(benches/sense_offset.py), the read margin (benches/margin.py), the read bench's figures
(benches/measure.py read, one cycle with preloads), and the sense bench's copies of the macro's
loads held to the cells they copy.

Known answers are exact (piecewise-linear edges with their breakpoints on the time grid, or trials
whose flip point is known), so the tolerances catch a factor of 2, a swapped edge or a sign.
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES_DIR = ROOT / "benches"
CELLS = ROOT / "cells"
sys.path.insert(0, str(BENCHES_DIR))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import margin  # noqa: E402
import sense_offset  # noqa: E402
import stimulus  # noqa: E402
from test_measure import (EDGE, NS, PS, T_TOL, VDD, Wave, build_table, clock_wave,  # noqa: E402
                          measured_edges, q_waves, run, write_table)

X = stimulus.X
MASK = stimulus.MASK
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


# =================================================================================================
# The sense bench: sense_offset.py
# =================================================================================================

def deck_wrdata(file):
    """The vectors that benches/sense.sp writes into `file`, after its scale."""
    for line in (BENCHES_DIR / "sense.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == "wrdata" and words[1] == file:
            return [w.lower() for w in words[2:]]
    raise AssertionError(f"benches/sense.sp writes no table {file}")


def write_trials(folder, trials, vdd=VDD):
    """sense_trials.txt as the deck writes it: trial index, split (V), Q at the end (V); trials are
    (split in mV, Q as 0, 1 or a voltage)."""
    names = ["trial"] + deck_wrdata("sense_trials.txt")
    assert names[1:] == ["split", "q"]
    splits = [s * 1e-3 for s, _ in trials]
    qs = [vdd * q if q in (0, 1) else q for _, q in trials]
    write_table(folder / "sense_trials.txt", names,
                {"trial": np.arange(len(trials), dtype=float), "split": np.array(splits), "q": np.array(qs)})


SAE_50 = 1.0            # ns: SAE's 50% point in both resolution runs


def write_resolution(folder, rise_ns=0.36, fall_ns=0.30, rise_end=1, fall_end=0, drop=(), vdd=VDD):
    """sense_rise.txt and sense_fall.txt: SAE rises through VDD/2 at SAE_50 (a 100 ps edge); Q moves
    (100 ps edges) rise_ns or fall_ns after it to rise_end or fall_end (a rail as 0 or 1, or a
    voltage); None: Q does not move."""
    names = ["time"] + deck_wrdata("sense_rise.txt")
    assert names[1:] == deck_wrdata("sense_fall.txt") == ["v(sae)", "v(q)", "v(bl)", "v(blb)"]
    for file, delay, start, end in (("sense_rise.txt", rise_ns, 0.0, rise_end), ("sense_fall.txt", fall_ns, vdd, fall_end)):
        sae = Wave(0.0).to(SAE_50 * NS, vdd)
        q = Wave(start)
        if delay is not None:
            q.to((SAE_50 + delay) * NS, vdd * end if end in (0, 1) else end)
        t = np.union1d(np.arange(0, 3 * NS, 10 * PS), [p for w in (sae, q) for p, _ in w.points])
        t = np.union1d(t[t <= 3 * NS], [3 * NS])
        columns = {"time": t, "v(sae)": sae(t), "v(q)": q(t), "v(bl)": np.full_like(t, vdd), "v(blb)": np.full_like(t, vdd - 0.07)}
        write_table(folder / file, [n for n in names if n not in drop], columns)


def run_sense(folder, monkeypatch, capsys, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", repr(vdd))
    rc = sense_offset.main(["sense_offset.py"])
    out = capsys.readouterr()
    found = {}
    for line in out.out.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        assert match[1] not in found, f"{match[1]} printed twice"
        found[match[1]] = float(match[2])
    return rc, found, out.err


# searches as the deck's .control makes them (4 mV steps, then 4 halvings), taken from real runs
UP = [(0, 0), (4, 0), (8, 0), (12, 0), (16, 1), (14, 0), (15, 1), (14.5, 0), (14.75, 0)]          # 14.875 mV
DOWN = [(0, 1), (-4, 1), (-8, 0), (-6, 0), (-5, 1), (-5.5, 1), (-5.75, 1)]                       # -5.875 mV


@pytest.mark.parametrize("trials, want", [(UP, 14.875), (DOWN, -5.875)], ids=["search_up", "search_down"])
def test_offset_known_answer_both_directions(trials, want, tmp_path, monkeypatch, capsys):
    write_trials(tmp_path, trials)
    write_resolution(tmp_path)
    rc, found, _ = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_offset"] == 1 and found["trials"] == len(trials)
    assert found["offset_mv"] == pytest.approx(want, abs=1e-6)


def test_offset_scales_with_vdd(tmp_path, monkeypatch, capsys):
    """Q is read against the run's VDD: at 1.0 V a Q of 0.95 V is a 1, at 1.2 V it is neither."""
    trials = [(0, 0), (4, 0.95), (2, 0.95), (1, 0), (1.5, 0.95), (1.25, 0.95)]
    write_trials(tmp_path, trials, vdd=1.0)
    write_resolution(tmp_path, vdd=1.0)
    rc, found, _ = run_sense(tmp_path, monkeypatch, capsys, vdd=1.0)
    assert rc == 0 and found["offset_mv"] == pytest.approx(1.125, abs=1e-6)
    rc, found, _ = run_sense(tmp_path, monkeypatch, capsys, vdd=1.2)
    assert rc == 0 and found["found_offset"] == 0 and "offset_mv" not in found


@pytest.mark.parametrize("trials", [
    [(0, 0)] + [(4 * k, 0) for k in range(1, 26)],                           # no flip within 100 mV
    [(0, 1), (4, 1), (8, 0), (6, 0), (5, 1), (5.5, 1), (5.75, 0)],           # inverted: 1 below, 0 above
    [(0, 0), (4, 1), (2, 0), (3, 0.6), (2.5, 0), (2.75, 0)],                 # a trial left between the rails
    [(0, 0), (4, 0), (8, 1), (6, 0), (7, 1), (6.5, 0), (6.75, 1), (-2, 1)],  # a 1 below the flip
    [(0, 0), (4, 0), (8, 1)],                                                 # no halvings: 4 mV bracket
], ids=["no_flip", "inverted", "mid_rail", "out_of_order", "bracket_too_wide"])
def test_offset_not_found(trials, tmp_path, monkeypatch, capsys):
    write_trials(tmp_path, trials)
    write_resolution(tmp_path)
    rc, found, _ = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_offset"] == 0 and "offset_mv" not in found
    assert found["found_resolve"] == 1


@pytest.mark.parametrize("rise, fall", [(0.36, 0.30), (0.30, 0.36)], ids=["rise_slower", "fall_slower"])
def test_resolve_known_answer_both_orders(rise, fall, tmp_path, monkeypatch, capsys):
    write_trials(tmp_path, UP)
    write_resolution(tmp_path, rise, fall)
    rc, found, _ = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_resolve"] == 1
    assert found["t_resolve_ns"] == pytest.approx(max(rise, fall), abs=T_TOL)


@pytest.mark.parametrize("kwargs", [
    {"rise_ns": None},                       # Q never rises
    {"fall_ns": None},                       # Q never falls
    {"rise_end": 0.8},                       # Q crosses VDD/2 but ends outside 10% of its rail
    {"fall_end": 0.3},
], ids=["no_rise", "no_fall", "rise_short_of_rail", "fall_short_of_rail"])
def test_resolve_not_found(kwargs, tmp_path, monkeypatch, capsys):
    write_trials(tmp_path, UP)
    write_resolution(tmp_path, **kwargs)
    rc, found, _ = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_resolve"] == 0 and "t_resolve_ns" not in found
    assert found["offset_mv"] == pytest.approx(14.875, abs=1e-6)


def test_sense_missing_tables_fail(tmp_path, monkeypatch, capsys):
    rc, found, err = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 1 and "sense_trials.txt: no such table" in err and found == {}
    write_trials(tmp_path, UP)
    rc, found, err = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 1 and "sense_rise.txt: no such table" in err


def test_sense_garbled_or_short_tables_fail(tmp_path, monkeypatch, capsys):
    write_trials(tmp_path, UP)
    write_resolution(tmp_path)
    path = tmp_path / "sense_trials.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    rc, found, err = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 1 and "sense_trials.txt:4: not a number" in err
    path.write_text(" ".join(["trial", "split", "q"]) + "\n")
    rc, found, err = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 1 and "too short" in err


def test_sense_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_trials(tmp_path, UP)
    write_resolution(tmp_path, drop={"v(sae)"})
    rc, found, err = run_sense(tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no column v(sae)" in err


def test_sense_cli_exits_non_zero(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(BENCHES_DIR / "sense_offset.py")], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "no such table" in done.stderr and done.stdout == ""


# =================================================================================================
# The sense bench's copies of the macro, held to the cells they copy
# =================================================================================================

def devices(path, subckt):
    """{name: (d, g, s, b, model, w_um, l_um)} of the devices inside .subckt subckt of path."""
    found, inside = {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv"):
            params = dict(w.split("=") for w in words[6:] if "=" in w)
            found[words[0].upper()] = (*words[1:6], float(params["w"].rstrip("u")), float(params["l"].rstrip("u")))
    return found


def bench_devices():
    """Top-level devices of benches/sense.sp (outside any .subckt)."""
    found, inside = {}, False
    for line in (BENCHES_DIR / "sense.sp").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif not inside and words[0].upper().startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv"):
            params = dict(w.split("=") for w in words[6:] if "=" in w)
            found[words[0].upper()] = (*words[1:6], float(params["w"].rstrip("u")), float(params["l"].rstrip("u")))
    return found


def test_bench_sae_load_is_fifteen_amplifiers():
    """Every device of islant_sense whose gate is SAE has a copy in the bench at 15 times its width
    (XL + its name), of the same type and length, with SAE on its gate, and there is no other."""
    sense = {n: d for n, d in devices(CELLS / "islant_sense.sp", "islant_sense").items() if d[1] == "SAE"}
    bench = {n: d for n, d in bench_devices().items() if n.startswith("XL") and d[1] == "sae"}
    assert sense, "islant_sense has no device on SAE"
    assert set(bench) == {"XL" + n[1:] for n in sense}
    for name, (_, _, _, _, model, w, l) in sense.items():
        _, _, _, _, bmodel, bw, bl = bench["XL" + name[1:]]
        assert (bmodel, bl) == (model, l) and bw == pytest.approx(15 * w), name


def test_bench_replica_bitline_follows_k_rep():
    """The bench's RBL: one forced device of K_REP cells' access width on RWL_FAR, one load device
    of the other 16 - K_REP cells', both with the cell's access length; K_REP counted in islant_replica
    (the drawn replica column)."""
    rep = (CELLS / "islant_replica.sp").read_text()
    forced = re.findall(r"^XF\d+ RBL VDD RWL ", rep, re.M)
    loads = re.findall(r"^XL\d+ RBL VDD VSS ", rep, re.M)
    assert len(forced) + len(loads) == 16 and forced
    access = devices(CELLS / "islant_replica.sp", "islant_rcell")["XAL"]
    bench = bench_devices()
    assert bench["XRF"][1] == "rwl_far" and bench["XRF"][5] == pytest.approx(len(forced) * access[5])
    assert bench["XRL"][1] == "0" and bench["XRL"][5] == pytest.approx(len(loads) * access[5])
    assert bench["XRF"][6] == bench["XRL"][6] == access[6]


def test_bench_trip_load_is_the_done_logic():
    """TRIP's other gate in islant_rlogic (the DONE NAND's input) is copied into the bench with its
    sizes."""
    rep, bench = devices(CELLS / "islant_rlogic.sp", "islant_rlogic"), bench_devices()
    on_trip = {n for n, d in rep.items() if d[1] == "TRIP"}
    assert on_trip == {"XDDN1", "XDDP1"}
    for name in on_trip:
        assert bench[name][1] == "trip" and bench[name][4:] == rep[name][4:], name


def test_bench_fires_the_real_sae_path():
    text = (BENCHES_DIR / "sense.sp").read_text()
    assert re.search(r"^XSAE rbl 0 trip sae vddm 0 islant_sae$", text, re.M)
    assert re.search(r"^XSAE RBL WE TRIP SAE VDD VSS islant_sae$", (CELLS / "islant_rlogic.sp").read_text(), re.M)
    assert len(re.findall(r"^XSA \S+ .*islant_sense$", text, re.M)) == 1


# =================================================================================================
# The read margin: margin.py
# =================================================================================================

CORNERS = ["typ", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]


def write_values(path, lines, header="row,where,value,unit,netlist"):
    path.write_text(header + "\n" + "".join(line + "\n" for line in lines))
    return path


def split_lines(least, other=300.0, first_is_least=True):
    """bitline_split at both temperatures of each corner, the least one first or second."""
    lines = []
    for corner in CORNERS:
        pair = [(-40, least[corner]), (125, other)] if first_is_least else [(-40, other), (125, least[corner])]
        lines += [f"bitline_split,{corner} temp={t}.0,{v},mV,schematic" for t, v in pair]
    return lines


LEAST = {"typ": 150.0, "slow_cold": 130.0, "fast_hot": 180.0, "sf_cold": 110.0, "fs_hot": 200.0}


def run_margin(paths, capsys):
    rc = margin.main(["margin.py", *map(str, paths)])
    out = capsys.readouterr()
    found = {}
    for line in out.out.splitlines():
        if line.startswith("#"):
            continue
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match[1]] = float(match[2])
    return rc, found, out.err


@pytest.mark.parametrize("first_is_least", [True, False], ids=["least_first", "least_second"])
@pytest.mark.parametrize("sigmas", [(16.0, 9.0), (9.0, 16.0)], ids=["typ_larger", "slow_larger"])
def test_margin_known_answer_both_orders(first_is_least, sigmas, tmp_path, capsys):
    lines = split_lines(LEAST, first_is_least=first_is_least)
    lines += [f"bitline_split_mismatch,typ sample {k},{160 + k},mV,schematic" for k in range(1, 21)]
    lines += [f'sense_offset_sigma,"typ, sigma of 20 samples",{sigmas[0]},mV,schematic',
              f'sense_offset_sigma_slow,"slow_cold, sigma of 20 samples",{sigmas[1]},mV,schematic',
              "sense_offset_nominal,typ,0.125,mV,schematic", "read_access,typ temp=-40.0,1.9,ns,schematic"]
    rc, found, err = run_margin([write_values(tmp_path / "values.csv", lines)], capsys)
    assert rc == 0, err
    assert found["sigma_mv"] == 16.0
    for corner in CORNERS:
        assert found[f"split_min_{corner}_mv"] == LEAST[corner]
        assert found[f"margin_{corner}_mv"] == pytest.approx(LEAST[corner] - 64.0)
    assert found["margin_min_mv"] == pytest.approx(110.0 - 64.0)


def test_margin_takes_the_least_sample(tmp_path, capsys):
    """A mismatch sample below the nominal runs sets the corner's least split."""
    lines = split_lines(LEAST) + ["bitline_split_mismatch,typ sample 7,120.5,mV,schematic",
                                  'sense_offset_sigma,"typ, sigma of 20 samples",10,mV,schematic']
    rc, found, _ = run_margin([write_values(tmp_path / "values.csv", lines)], capsys)
    assert rc == 0 and found["split_min_typ_mv"] == 120.5 and found["margin_typ_mv"] == pytest.approx(80.5)


def test_margin_reads_several_files(tmp_path, capsys):
    read = write_values(tmp_path / "read.csv", split_lines(LEAST))
    sense = write_values(tmp_path / "sense.csv", ['sense_offset_sigma,"typ, sigma of 20 samples",12,mV,schematic'])
    rc, found, _ = run_margin([read, sense], capsys)
    assert rc == 0 and found["margin_min_mv"] == pytest.approx(110.0 - 48.0)
    rc, found, err = run_margin([read], capsys)
    assert rc == 1 and "no sigma" in err and found == {}


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [l for l in lines if not l.startswith("bitline_split,fs_hot")], "no split at corner fs_hot"),
    (lambda lines: lines[:3] + ["bitline_split,typ temp=25.0,1x5,mV,schematic"] + lines[3:], "not a number"),
    (lambda lines: lines[:3] + ["bitline_split,typ temp=25.0,150"] + lines[3:], "3 fields"),
    (lambda lines: lines + ["bitline_split,nowhere temp=25.0,150,mV,schematic"], "no corner of the configuration"),
    (lambda lines: lines + ["bitline_split,typ temp=25.0,nan,mV,schematic"], "not finite"),
], ids=["missing_corner", "garbled_value", "short_line", "unknown_corner", "nan"])
def test_margin_fails_on_damaged_values(damage, message, tmp_path, capsys):
    lines = damage(split_lines(LEAST) + ['sense_offset_sigma,"typ, sigma of 20 samples",10,mV,schematic'])
    rc, found, err = run_margin([write_values(tmp_path / "values.csv", lines)], capsys)
    assert rc == 1 and message in err and found == {}


def test_margin_fails_on_missing_file_or_header(tmp_path, capsys):
    rc, found, err = run_margin([tmp_path / "none.csv"], capsys)
    assert rc == 1 and "no such table" in err
    rc, found, err = run_margin([write_values(tmp_path / "v.csv", split_lines(LEAST), header="a,b,c,d,e")], capsys)
    assert rc == 1 and "header" in err


def test_margin_rows_come_from_the_configuration():
    corners, split_rows, sigma_rows = margin.load_config(margin.DEFAULT_CONFIG)
    assert corners == CORNERS
    assert split_rows == {"bitline_split", "bitline_split_mismatch"}
    assert sigma_rows == {"sense_offset_sigma", "sense_offset_sigma_slow"}


# =================================================================================================
# The read bench: measure.py read (one cycle: row 15 preloaded with X, the Q latches with ~X)
# =================================================================================================

READ = stimulus.BENCHES["read"]
GO, WL, TRIP, SAE = 0.30, 0.85, 1.40, 1.60      # ns after the measured CLK edge: 50% points
SAE_EDGE = 0.10                                 # ns: SAE's ramp, so its 10-90% rise is 0.08 ns
BL_SLOPE = 0.10                                 # V/ns: the falling bitline, from WL to the end
SPLIT_15 = BL_SLOPE * (SAE - WL)                # 75 mV at SAE


def test_read_bench_is_one_preloaded_cycle():
    assert [op.kind for op in READ.ops] == ["R"] and READ.ops[0].addr == 15
    assert READ.reads() == [(0, X, MASK)] and READ.preload == {15: X} and READ.latch == ~X & MASK
    assert READ.stop() == pytest.approx(READ.edges()[0] + 11 * NS)
    assert X >> 15 & 1 and bin(X).count("1") == 8     # bit 15 discharges BLB; half the bits rise


def _read_table(folder, rise=1.95, fall=1.90, q_stuck=(), trip_missing=False, sae_top=1.0,
                wl_missing=False, go_missing=False, wrong_side=False, drop=(), end=None, clk_skip=()):
    """The read bench's table. The slowest rising Q is bit 15 (rise ns after the measured CLK edge),
    the slowest falling one bit 12 (fall ns); the others 0.1 ns sooner. BLB15 (X's bit 15 is a 1)
    falls at BL_SLOPE from WL's 50% point; BL15 stays at VDD, or with wrong_side it is BL15 that
    falls, at twice the slope, and BLB15 stays. SAE rises to sae_top x VDD."""
    m = measured_edges(READ)[0]

    def delay(index, c):
        if c in q_stuck:
            return None
        if X >> c & 1:
            return (rise if c == 15 else rise - 0.1) * NS
        return (fall if c == 12 else fall - 0.1) * NS

    def pulse(t50, fall_at, top=1.0, edge=EDGE):
        return Wave(0.0).to(m + t50 * NS, VDD * top, edge).to(m + fall_at * NS, 0.0, edge)

    bl, blb = Wave(VDD), Wave(VDD)
    falling, slope = (bl, 2 * BL_SLOPE) if wrong_side else (blb, BL_SLOPE)
    falling.line(m + WL * NS, VDD).line(m + 4.0 * NS, VDD - slope * (4.0 - WL))
    falling.line(m + 4.5 * NS, VDD)
    waves = {
        "v(clk)": clock_wave(READ, clk_skip),
        "v(go)": Wave(0.0) if go_missing else pulse(GO, 3.0),
        "v(xcrit.wl15)": Wave(0.0) if wl_missing else pulse(WL, 3.2),
        "v(xcrit.xper.xrl.trip)": Wave(0.0) if trip_missing else pulse(TRIP, 3.8, edge=0.2 * NS),
        "v(xcrit.sae)": Wave(0.0).to(m + SAE * NS, VDD * sae_top, SAE_EDGE * NS).to(m + 3.9 * NS, 0.0),
        "v(xcrit.bl15)": bl, "v(xcrit.blb15)": blb,
    }
    waves |= q_waves(READ, READ.latch, delay)
    build_table(folder / "read.txt", "read", waves, READ.stop(), drop, end)


READ_FIGURES = {"errors", "found_go", "found_wl", "found_trip", "found_sae", "found_sae_rise", "found_q",
                "t_clk_go_ns", "t_go_wl_ns", "t_wl_sae_ns", "t_sae_q_ns", "t_q_rise_ns", "t_q_fall_ns",
                "t_access_ns", "t_sae_rise_ns", "split_mv", "untracked_mv", "t_trip_sae_ns",
                "nodes_cells", "node_max_v", "node_min_v", "far_node_max_v", "far_node_min_v"}


@pytest.mark.parametrize("rise, fall", [(1.95, 1.90), (1.90, 1.95)], ids=["rise_slower", "fall_slower"])
def test_read_known_answer_both_orders(rise, fall, tmp_path, monkeypatch, capsys):
    _read_table(tmp_path, rise, fall)
    rc, found, _ = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 0 and set(found) == READ_FIGURES
    want = {"errors": 0, "t_clk_go_ns": GO, "t_go_wl_ns": WL - GO, "t_wl_sae_ns": SAE - WL,
            "t_sae_q_ns": max(rise, fall) - SAE, "t_q_rise_ns": rise, "t_q_fall_ns": fall,
            "t_access_ns": max(rise, fall), "t_sae_rise_ns": 0.8 * SAE_EDGE,
            "split_mv": SPLIT_15 * 1e3, "untracked_mv": BL_SLOPE * (SAE - TRIP) * 1e3,
            "t_trip_sae_ns": SAE - TRIP}
    for name, value in want.items():
        assert found[name] == pytest.approx(value, abs=T_TOL if name.endswith("_ns") else 1e-3), name
    assert all(found[f"found_{n}"] == 1 for n in ("go", "wl", "trip", "sae", "sae_rise", "q"))


def test_read_untracked_and_split_follow_the_data(tmp_path, monkeypatch, capsys):
    """BL15 falls (at twice the slope) where the data (a 1) should leave it high: the split is
    negative, and the untracked share is BLB15's fall, which is none."""
    _read_table(tmp_path, wrong_side=True)
    rc, found, _ = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["split_mv"] == pytest.approx(-2 * SPLIT_15 * 1e3, abs=1e-3)
    assert found["untracked_mv"] == pytest.approx(0.0, abs=1e-6)


def test_read_one_wrong_bit(tmp_path, monkeypatch, capsys):
    _read_table(tmp_path, q_stuck={4})
    rc, found, _ = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["errors"] == 1 and found["found_q"] == 0
    for name in ("t_access_ns", "t_q_rise_ns", "t_q_fall_ns", "t_sae_q_ns"):
        assert name not in found
    assert found["split_mv"] == pytest.approx(SPLIT_15 * 1e3, abs=1e-3)


@pytest.mark.parametrize("kwargs, flag, gone", [
    ({"trip_missing": True}, "found_trip", {"untracked_mv", "t_trip_sae_ns"}),
    ({"sae_top": 0.85}, "found_sae_rise", {"t_sae_rise_ns"}),
    ({"sae_top": 0.0}, "found_sae", {"split_mv", "untracked_mv", "t_trip_sae_ns", "t_wl_sae_ns", "t_sae_q_ns", "t_sae_rise_ns"}),
    ({"wl_missing": True}, "found_wl", {"t_go_wl_ns", "t_wl_sae_ns"}),
    ({"go_missing": True}, "found_go", {"t_clk_go_ns", "t_go_wl_ns"}),
], ids=["no_trip", "sae_short_of_90pct", "no_sae", "no_wl", "no_go"])
def test_read_missing_edge_leaves_its_figures_out(kwargs, flag, gone, tmp_path, monkeypatch, capsys):
    _read_table(tmp_path, **kwargs)
    rc, found, _ = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found[flag] == 0
    assert not gone & set(found), gone & set(found)
    assert set(found) | gone == READ_FIGURES
    if "t_access_ns" in found:
        assert found["t_access_ns"] == pytest.approx(1.95, abs=T_TOL)


@pytest.mark.parametrize("name", ["v(xcrit.sae)", "v(xcrit.xper.xrl.trip)", "v(xcrit.wl15)", "v(q3)",
                                  "v(xcrit.blb15)", "v(go)", "v(clk)"])
def test_read_missing_column_fails(name, tmp_path, monkeypatch, capsys):
    _read_table(tmp_path, drop={name})
    rc, found, err = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 1 and f"no column {name}" in err


@pytest.mark.parametrize("short_ns", [5.0, 0.5, 0.15], ids=["inside_the_cycle", "after_last_edge", "just_short"])
def test_read_truncated_table_fails(short_ns, tmp_path, monkeypatch, capsys):
    _read_table(tmp_path, end=READ.stop() - short_ns * NS)
    rc, found, err = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "the run ends" in err and found == {}


def test_read_garbled_line_fails(tmp_path, monkeypatch, capsys):
    _read_table(tmp_path)
    path = tmp_path / "read.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200][:40] + "x" + lines[200][41:]
    path.write_text("\n".join(lines) + "\n")
    rc, found, err = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "read.txt:201: not a number" in err and found == {}


def test_read_clock_edge_missing_fails(tmp_path, monkeypatch, capsys):
    _read_table(tmp_path, clk_skip={1})
    rc, found, err = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no rising CLK edge" in err


def test_read_sampled_at_the_next_clk_edge(tmp_path, monkeypatch, capsys):
    """Bit 9 (a 0 of X) is right at its edge, but back at mid-rail by the next CLK edge: an error."""
    _read_table(tmp_path)
    path = tmp_path / "read.txt"
    m = measured_edges(READ)[0]
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split()
    col = names.index("v(q9)")
    late = table[:, 0] > m + 8 * NS
    table[late, col] = VDD / 2
    np.savetxt(path, table, fmt="% .10e", header=" ".join(names), comments="")
    rc, found, _ = run("read", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["errors"] == 1 and found["found_q"] == 1
