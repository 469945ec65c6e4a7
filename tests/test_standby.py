"""Tests of the standby work (issue 6, part 2), without ngspice.

(1) benches/standby.sp assembles the macro's blocks itself, a supply source a block: its
    subcircuits standby_periph and standby_macro must hold exactly the instances and nets of
    cells/islant_periph.sp and islant_macro.sp, with only the supplies split (VDDA, VDDR, ... in
    place of VDD), so that the two can't drift apart; the drawn core is islant_core itself.
(2) The VSSA preload tables of benches/standby.sp and benches/retention.sp are the same, and their
    headers state the values their .control sections set.
(3) benches/stimulus.py: the standby and retention benches start in standby, preload each cell on
    its high node only and VSSA at vssa0; the retention words are distinct.
(4) benches/measure.py standby, retention and hold, end to end on synthetic tables with known
    answers (test_measure.py's helpers: the same grid, waves and run()).
"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import stimulus  # noqa: E402
from test_measure import (NS, VDD, Wave, bitline_waves, build_table, clock_wave,  # noqa: E402
                          measured_edges, pulses, q_waves, run)

CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"


# =================================================================================================
# (1) The standby bench's assembly against the macro's netlists
# =================================================================================================

def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckts(text):
    """{name: (ports, [(instance, nets, subckt or model, params)])} of every .subckt in text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w.upper() for w in words[2:]], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            params = [w.lower() for w in words[1:] if "=" in w]
            plain = [w for w in words[1:] if "=" not in w]
            found[current][1].append((words[0].upper(), [n.upper() for n in plain[:-1]], plain[-1].lower(), params))
    return found


def cell_subckts():
    found = {}
    for path in CELLS.glob("*.sp"):
        found |= subckts(path.read_text())
    return found


SUPPLIES = {"VDDA", "VDDR", "VDDF", "VDDD", "VDDT", "VDDS", "VDDW"}
PAIRS = {"standby_periph": "islant_periph", "standby_macro": "islant_macro"}


def _net(name):
    return "VDD" if name in SUPPLIES else name


def _by_port(ports, nets):
    """{port: net} with every split supply port taken as VDD; split supplies must agree on VDD."""
    mapping = {}
    for port, net in zip(ports, nets):
        port, net = _net(port), _net(net)
        assert mapping.get(port, net) == net, f"port {port} on two nets"
        mapping[port] = net
    return mapping


def normalised(name, library):
    """The instances of subckt name as {instance: (subckt, {port: net}, params)}, bench subckts
    mapped to their cell counterparts and split supplies to VDD."""
    ports, instances = library[name]
    out = {}
    for inst, nets, sub, params in instances:
        sub = PAIRS.get(sub, sub)
        if sub in library or sub in PAIRS.values():
            sub_ports = library[sub][0] if sub in library else None
            bench_sub = {v: k for k, v in PAIRS.items()}.get(sub)
            if bench_sub in library:
                sub_ports = library[bench_sub][0]
            assert len(sub_ports) == len(nets), f"{name}.{inst}: {len(nets)} nets for {len(sub_ports)} ports"
            conn = _by_port(sub_ports, nets)
        else:  # a device or a kit cell: nets in order
            conn = {str(i): _net(n) for i, n in enumerate(nets)}
        out[inst] = (sub, conn, params)
    return out


@pytest.fixture(scope="module")
def libraries():
    bench = subckts((BENCHES / "standby.sp").read_text())
    cells = cell_subckts()
    return bench | cells, cells


@pytest.mark.parametrize("bench_sub", sorted(PAIRS))
def test_standby_assembly_is_the_macro(bench_sub, libraries):
    both, cells = libraries
    cell_sub = PAIRS[bench_sub]
    assert bench_sub in both, f"benches/standby.sp has no .subckt {bench_sub}"
    got = normalised(bench_sub, both)
    want = normalised(cell_sub, cells)
    assert sorted(got) == sorted(want), f"{bench_sub}: instances differ from {cell_sub}"
    for inst in want:
        assert got[inst] == want[inst], f"{bench_sub}.{inst} differs from {cell_sub}.{inst}"
    bench_ports = {_net(p) for p in both[bench_sub][0]}
    assert bench_ports == set(cells[cell_sub][0]), f"{bench_sub}'s ports are not {cell_sub}'s"


def test_each_block_has_its_own_supply(libraries):
    both, _ = libraries
    _, periph = both["standby_periph"]
    supply = {}
    for inst, nets, sub, _ in periph:
        used = SUPPLIES & set(nets)
        if sub.startswith("islant_"):
            assert len(used) == 1, f"{inst} ({sub}) on {used}"
            supply.setdefault(sub, set()).update(used)
    assert all(len(v) == 1 for v in supply.values()), supply
    assert len({next(iter(v)) for v in supply.values()}) == len(supply), f"two blocks share a supply: {supply}"
    # the drawn core is one block with one VDD net (its extraction is what signoff simulates)
    core = {sub: set(nets) & SUPPLIES for _, nets, sub, _ in both["standby_macro"][1] if sub == "islant_core"}
    assert core == {"islant_core": {"VDDA"}}


def test_assembly_check_catches_a_miswire(libraries):
    """The comparison itself: a swapped net in a copy of the bench's periphery is found."""
    both, cells = libraries
    ports, instances = both["standby_periph"]
    bad = [(i, ["SAE" if n == "PRE_N" else n for n in nets] if i == "XSA3" else nets, s, p)
           for i, nets, s, p in instances]
    broken = dict(both) | {"standby_periph": (ports, bad)}
    assert normalised("standby_periph", broken) != normalised("islant_periph", cells)


# =================================================================================================
# (2) VSSA's preload tables
# =================================================================================================

def vssa_table(deck):
    """The alterparam values of vssa0 in a deck's .control, in order, and the default .param."""
    text = (BENCHES / deck).read_text()
    default = re.search(r"^\.param vssa0=([\d.]+)", text, re.M)
    values = re.findall(r"alterparam vssa0=([\d.]+)", text)
    assert default, f"{deck} has no .param vssa0"
    return float(default[1]), [float(v) for v in values]


def test_vssa_tables_agree():
    assert vssa_table("standby.sp") == vssa_table("retention.sp")
    default, values = vssa_table("standby.sp")
    assert default == pytest.approx(0.216) and values == pytest.approx([0.282, 0.192, 0.211])


@pytest.mark.parametrize("deck", ["standby.sp", "retention.sp"])
def test_vssa_header_states_the_table(deck):
    text = (BENCHES / deck).read_text()
    for figure in ("0.216 V", "0.211 V", "0.192 V", "0.282 V", "0.274 V", "0.291 V"):
        assert figure in text, f"{deck}'s header lacks {figure}"
    assert "benches/hold.sp" in text


# =================================================================================================
# (3) Stimulus
# =================================================================================================

def test_standby_bench_starts_in_standby():
    bench = stimulus.BENCHES["standby"]
    assert bench.vssa and all(op.kind == "N" for op in bench.ops) and len(bench.ops) == 4


def test_retention_bench_words():
    bench = stimulus.BENCHES["retention"]
    words = [bench.preload[w] for w in range(stimulus.WORDS)]
    assert len(set(words)) == 16
    assert not set(words) & {~w & stimulus.MASK for w in words}, "a word is another's complement"
    for c in range(stimulus.BITS):
        assert {w >> c & 1 for w in words} == {0, 1}, f"bit {c} takes one value only"
    hold = stimulus.RETENTION_HOLD
    assert [op.kind for op in bench.ops[:hold]] == ["N"] * hold
    assert [(op.kind, op.addr) for op in bench.ops[hold:]] == [("R", w) for w in range(16)]
    assert bench.latch == ~words[0] & stimulus.MASK and bench.vssa


def test_vssa_preloads_high_nodes_only():
    lines = stimulus.preloads(stimulus.BENCHES["retention"])
    cells = [line for line in lines if "xcore.xarr" in line]
    assert len(cells) == 256
    word5 = stimulus.BENCHES["retention"].preload[5]
    for c in (0, 7, 15):
        want = "q" if word5 >> c & 1 else "qb"
        # the drawn core's flat nets, as signoff simulates its extraction inside islant_macro
        assert f".ic v(xmac.xcore.xarr_xr5_xc{c}_{want})={{vdd}}" in lines
    assert all(line.count("v(") == 1 and "={vdd}" in line for line in cells)
    assert ".ic v(xmac.vssa)={vssa0}" in lines
    # the other benches keep both nodes of each cell, VSSA at 0 and VWL at vdd as a cycle leaves
    # them, and the Q latches on QI alone
    rw = stimulus.preloads(stimulus.BENCHES["rw"])
    assert [line for line in rw if "vssa" in line] == [".ic v(xmac.vssa)=0 v(xmac.xper.xdec.vwl)={vdd}"]
    assert all(line.count("v(") == 2 for line in rw if "xcore.xarr" in line)
    latches = [line for line in rw if ".xsa" in line]
    assert len(latches) == 16 and all(line.count("v(") == 1 and ".qi)=" in line for line in latches)


# =================================================================================================
# (4) Measurements
# =================================================================================================

STANDBY = stimulus.BENCHES["standby"]
BLOCKS = dict(measure.STANDBY_BLOCKS)   # block -> source


def _write_standby(folder, currents, vssa=0.216, wl_pulse=None, q_mid=False, drop=(), end=None):
    """The standby table: each block's source current (A, ngspice's sign, negative while the source
    delivers; a number or a Wave), VSSA, the standby outputs low, Q0..Q15 at rails from the
    latch (or Q3 drifting to mid-rail, q_mid)."""
    waves = {"v(clk)": clock_wave(STANDBY), "v(xmac.vssa)": vssa, "v(go)": 0.0,
             "v(xmac.rwl)": 0.0, "v(xmac.pre_n)": 0.0, "v(xmac.sae)": 0.0, "v(xmac.xper.wen)": 0.0}
    for block, source in BLOCKS.items():
        waves[f"i({source})"] = currents[block]
    for r in range(16):
        waves[f"v(xmac.wl{r})"] = 0.0
    if wl_pulse is not None:
        waves[f"v(xmac.wl{wl_pulse})"] = Wave(0.0).to(20 * NS, 0.5).to(21 * NS, 0.0)
    for c in range(16):
        level = VDD * (STANDBY.latch >> c & 1)
        waves[f"v(q{c})"] = level
    if q_mid:
        waves["v(q3)"] = Wave(VDD * (STANDBY.latch >> 3 & 1)).to(30 * NS, VDD / 2)
    build_table(folder / "standby.txt", "standby", waves, STANDBY.stop(), drop, end)


CURRENTS = {"core": 0.2e-6, "rlogic": 0.3e-6, "footer": 0.05e-6, "decoder": 0.8e-6,
            "timing": 0.5e-6, "sense": 1.1e-6, "wdrv": 0.1e-6}


def test_standby_blocks_and_total(tmp_path, monkeypatch, capsys):
    _write_standby(tmp_path, {k: -v for k, v in CURRENTS.items()})
    rc, found, _ = run("standby", tmp_path, monkeypatch, capsys, vdd=VDD)
    assert rc == 0
    for block, amps in CURRENTS.items():
        assert found[f"i_{block}_ua"] == pytest.approx(amps * 1e6, rel=1e-5)
    assert found["i_standby_ua"] == pytest.approx(sum(CURRENTS.values()) * 1e6, rel=1e-5)
    assert found["i_standby_before_ua"] == pytest.approx(sum(CURRENTS.values()) * 1e6, rel=1e-5)
    assert found["vssa_mv"] == pytest.approx(216.0, abs=1e-3) and found["vssa_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert found["standby_levels_ok"] == 1


def test_standby_last_cycle_and_drift(tmp_path, monkeypatch, capsys):
    """The decoder at 3 uA until the last cycle, then 1 uA; VSSA rising 10 mV over the last cycle
    only: the total follows the last cycle, the one before is 2 uA more, the drift is +10 mV
    (a falling VSSA would print negative)."""
    edges = STANDBY.edges()
    currents = {k: -v for k, v in CURRENTS.items()}
    currents["decoder"] = Wave(-3e-6).to(edges[-2], -1e-6, 1e-12)
    vssa = Wave(0.20).line(edges[-2], 0.20).line(edges[-1], 0.21)
    _write_standby(tmp_path, currents, vssa=vssa)
    rc, found, _ = run("standby", tmp_path, monkeypatch, capsys)
    assert rc == 0
    total = sum(CURRENTS.values()) - CURRENTS["decoder"] + 1e-6
    assert found["i_standby_ua"] == pytest.approx(total * 1e6, rel=1e-3)
    assert found["i_standby_before_ua"] == pytest.approx((total + 2e-6) * 1e6, rel=1e-3)
    assert found["i_decoder_ua"] == pytest.approx(1.0, rel=1e-3)
    assert found["vssa_drift_mv"] == pytest.approx(10.0, rel=1e-3)
    assert found["vssa_mv"] == pytest.approx(210.0, rel=1e-4)


def test_standby_sign(tmp_path, monkeypatch, capsys):
    """A block feeding its source (current into the positive node) prints negative."""
    currents = {k: -v for k, v in CURRENTS.items()}
    currents["sense"] = +1.1e-6
    _write_standby(tmp_path, currents)
    rc, found, _ = run("standby", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["i_sense_ua"] == pytest.approx(-1.1, rel=1e-5)


@pytest.mark.parametrize("case", ["wordline", "q"])
def test_standby_levels_flag(case, tmp_path, monkeypatch, capsys):
    kwargs = {"wl_pulse": 7} if case == "wordline" else {"q_mid": True}
    _write_standby(tmp_path, {k: -v for k, v in CURRENTS.items()}, **kwargs)
    rc, found, _ = run("standby", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["standby_levels_ok"] == 0


def test_standby_missing_block_fails(tmp_path, monkeypatch, capsys):
    _write_standby(tmp_path, {k: -v for k, v in CURRENTS.items()}, drop={"i(vddd)"})
    rc, found, err = run("standby", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no column i(vddd)" in err and found == {}


def test_standby_truncated_fails(tmp_path, monkeypatch, capsys):
    _write_standby(tmp_path, {k: -v for k, v in CURRENTS.items()}, end=STANDBY.edges()[-1] - 3 * NS)
    rc, found, err = run("standby", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "the run ends" in err and found == {}


# --- retention ---------------------------------------------------------------------------------

RET = stimulus.BENCHES["retention"]
HOLD = stimulus.RETENTION_HOLD


def _write_retention(folder, wrong=None, q_bump=0.0, split=0.15, split_low=None, vssa=None, drop=(),
                     late_first=None):
    """Reads that go right: SAE 1.5 ns after the measured edge, Q 2.0 ns after it (the first read
    late_first ns instead, if given); wrong = (read index, bit): that bit of that read goes to
    mid-rail; q_bump: Q0 moves by that many volts for 2 ns in the hold; split_low = (read, column,
    volts) a smaller split there; vssa a number or Wave."""
    reads = RET.reads()
    first = reads[0][0]

    def delay(index, c):
        return (late_first if (late_first is not None and index == first) else 2.0) * NS

    def level(index, c, rail):
        return VDD / 2 if wrong == (index, c) else rail

    waves = {"v(clk)": clock_wave(RET), "v(me)": Wave(0.0).to(measured_edges(RET)[HOLD] - 3 * NS, VDD),
             "v(go)": pulses(RET, 0.3, 3.0, cycles=range(HOLD, len(RET.ops))),
             "v(xmac.sae)": pulses(RET, 1.5, 2.6, cycles=range(HOLD, len(RET.ops))),
             "v(xmac.vssa)": 0.25 if vssa is None else vssa}
    waves |= q_waves(RET, RET.latch, delay, level_of=level)
    if q_bump:
        base = waves["v(q0)"]
        bump = Wave(0.0).to(10 * NS, q_bump).to(12 * NS, 0.0)
        points = base.points

        class Summed:
            def __init__(self):
                self.points = points + bump.points

            def __call__(self, t):
                return base(t) + bump(t)
        waves["v(q0)"] = Summed()

    def split_of(index, c):
        if split_low and split_low[:2] == (index, c):
            return split_low[2]
        return split
    waves |= bitline_waves(RET, lambda index: 1.5 * NS, split_of, prefix="xmac")
    build_table(folder / "retention.txt", "retention", waves, RET.stop(), drop)


def test_retention_clean(tmp_path, monkeypatch, capsys):
    _write_retention(tmp_path)
    rc, found, _ = run("retention", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["errors"] == 0 and found["found_right_read"] == 1 and found["found_sae"] == 1
    assert found["wake_cycles"] == 1
    assert found["t_wake_ns"] == pytest.approx(10.0, abs=2e-3)
    assert found["t_wake_access_ns"] == pytest.approx(2.0, abs=2e-3)
    assert found["t_access_max_ns"] == pytest.approx(2.0, abs=2e-3)
    assert found["split_min_mv"] == pytest.approx(150.0, abs=0.01)
    assert found["vssa_hold_mv"] == pytest.approx(250.0, abs=1e-3)
    assert found["vssa_hold_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["q_standby_from_rail_pct"] == pytest.approx(0.0, abs=1e-6)


def test_retention_first_read_wrong(tmp_path, monkeypatch, capsys):
    """Bit 9 of the first read at mid-rail: one error, and the second read is the first right one
    (2 cycles, 20 ns from the wake edge)."""
    first = RET.reads()[0][0]
    _write_retention(tmp_path, wrong=(first, 9))
    rc, found, _ = run("retention", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["errors"] == 1
    assert found["wake_cycles"] == 2 and found["t_wake_ns"] == pytest.approx(20.0, abs=2e-3)


def test_retention_later_read_wrong_counts_but_wakes(tmp_path, monkeypatch, capsys):
    last = RET.reads()[-1][0]
    _write_retention(tmp_path, wrong=(last, 0))
    rc, found, _ = run("retention", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["errors"] == 1 and found["wake_cycles"] == 1


def test_retention_slow_first_access(tmp_path, monkeypatch, capsys):
    """The first read 3.5 ns, the rest 2.0: both printed apart, in that order."""
    _write_retention(tmp_path, late_first=3.5)
    rc, found, _ = run("retention", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["t_wake_access_ns"] == pytest.approx(3.5, abs=2e-3)
    assert found["t_access_max_ns"] == pytest.approx(2.0, abs=2e-3)


@pytest.mark.parametrize("read_k, column", [(0, 3), (15, 12)])
def test_retention_least_split(read_k, column, tmp_path, monkeypatch, capsys):
    """One split of 80 mV among 150s, in the first or the last read: 80 either way."""
    index = RET.reads()[read_k][0]
    _write_retention(tmp_path, split_low=(index, column, 0.08))
    rc, found, _ = run("retention", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["split_min_mv"] == pytest.approx(80.0, abs=0.01)


def test_retention_q_bump_and_vssa_drift(tmp_path, monkeypatch, capsys):
    """Q0 moves 0.18 V (15% of 1.2 V) during the hold; VSSA rises 5 mV over the hold."""
    wake = measured_edges(RET)[HOLD]
    vssa = Wave(0.25).line(wake, 0.255)
    _write_retention(tmp_path, q_bump=0.18 * (1 if not RET.latch & 1 else -1), vssa=vssa)
    rc, found, _ = run("retention", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["q_standby_from_rail_pct"] == pytest.approx(15.0, rel=1e-4)
    assert found["vssa_hold_drift_mv"] == pytest.approx(5.0, rel=1e-3)
    assert found["vssa_hold_mv"] == pytest.approx(255.0, rel=1e-4)


def test_retention_missing_q_fails(tmp_path, monkeypatch, capsys):
    _write_retention(tmp_path, drop={"v(q5)"})
    rc, found, err = run("retention", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no column v(q5)" in err


# --- hold ----------------------------------------------------------------------------------------

def _write_hold(folder, level=0.216, drift=0.0, lost=None, lost_at=None, wake=0.002, drop=(), stop=30e-9):
    """The hold deck's table: a checkerboard held (high nodes at VDD, low nodes at VSSA), VSSA
    drifting by drift over the 20 ns hold, then pulled to wake (V) by 21 ns; lost = (row, column):
    that cell's high node sags to 0.6 VDD from lost_at (s) on."""
    from test_measure import write_table
    t = np.union1d(np.linspace(0, stop, 301), [20e-9, 21e-9, 25e-9])
    vssa = np.interp(t, [0, 20e-9, 21e-9, stop], [level, level + drift, wake, wake])
    columns = {"time": t, "v(vssa)": vssa, "i(vdd)": np.full_like(t, -0.5e-6)}
    names = ["time", "v(vssa)", "i(vdd)"]
    for r in range(16):
        for c in range(16):
            high, low = ("q", "qb") if (r + c) % 2 else ("qb", "q")
            v_high = np.full_like(t, VDD)
            if lost == (r, c):
                v_high = np.where(t >= lost_at, 0.6 * VDD, VDD)
            columns[f"v(xcore.xarr.xr{r}.xc{c}.{high})"] = v_high
            columns[f"v(xcore.xarr.xr{r}.xc{c}.{low})"] = vssa.copy()
            names += [f"v(xcore.xarr.xr{r}.xc{c}.q)", f"v(xcore.xarr.xr{r}.xc{c}.qb)"]
    write_table(folder / "hold.txt", [n for n in names if n not in drop], columns)


def test_hold_deck_writes_what_the_test_writes():
    from test_measure import deck_columns
    names = deck_columns("hold", "hold.txt")
    assert names[:3] == ["time", "v(vssa)", "i(vdd)"] and len(names) == 3 + 512


def test_hold_figures(tmp_path, monkeypatch, capsys):
    """VSSA from 200 to 202 mV over the hold, then 2 mV: level 202, drift +2 (a fall would print
    negative), the least high-minus-low 1.2 V - 202 mV, nothing lost."""
    _write_hold(tmp_path, level=0.2, drift=0.002)
    rc, found, _ = run("hold", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["vssa_level_mv"] == pytest.approx(202.0, rel=1e-5)
    assert found["vssa_drift_mv"] == pytest.approx(2.0, rel=1e-4)
    assert found["i_core_na"] == pytest.approx(500.0, rel=1e-5)
    assert found["hold_diff_min_mv"] == pytest.approx(998.0, rel=1e-5)
    assert found["vssa_wake_mv"] == pytest.approx(2.0, rel=1e-4)
    assert found["cells_lost"] == 0


@pytest.mark.parametrize("cell, when", [((0, 0), 5e-9), ((15, 14), 25e-9)])
def test_hold_cell_lost_in_the_hold_or_the_wake(cell, when, tmp_path, monkeypatch, capsys):
    _write_hold(tmp_path, lost=cell, lost_at=when)
    rc, found, _ = run("hold", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["cells_lost"] == 1
    if when < 20e-9:
        assert found["hold_diff_min_mv"] == pytest.approx((0.6 * VDD - 0.216) * 1e3, rel=1e-4)


def test_hold_missing_node_fails(tmp_path, monkeypatch, capsys):
    _write_hold(tmp_path, drop={"v(xcore.xarr.xr3.xc4.q)"})
    rc, found, err = run("hold", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no column" in err


def test_hold_short_run_fails(tmp_path, monkeypatch, capsys):
    _write_hold(tmp_path, stop=24e-9)
    rc, found, err = run("hold", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "the run ends" in err and found == {}
