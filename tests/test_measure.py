"""Tests of benches/measure.py, the benches' measurement code, without ngspice.

(1) The primitives on small arrays with known answers, and read_table on a real ngspice-45 table
    and damaged copies of it.
(2) Each bench end to end through measure.main(["measure.py", BENCH]): the test writes synthetic
    wrdata tables into a tmp folder ($SIGNOFF_DIR), built from stimulus.BENCHES[BENCH] (its edges,
    reads and writes) with edges placed at chosen delays, and checks the printed `name = number`
    figures. Each synthetic table has exactly the columns that benches/BENCH.sp writes (read from
    its wrdata line), so a deck and measure.py that disagree on a name fail here.

Known answers are exact (edges are piecewise linear with their breakpoints on the time grid), so
the tolerances (a few ps, a few uV or 1e-4 relative) catch a factor of 2, a swapped edge or sign.
The source-to-pin CLK delay (0.2 ns) is not zero, so a delay taken from the source edge instead of
the measured CLK edge is caught too.

Cases (tests/cases/):
  measure_ngspice_tran.txt  written by ngspice-45 (wr_singlescale, wr_vecnames) from this deck:
                              V1 in 0 pwl(0 0 1n 1.2); VDDM vddm 0 1.2; R3 vddm 0 1k;
                              X1 in out inv (R1 a m 1k, R4 m y 1k, R2 y 0 1k); C1 out 0 1p;
                              tran 0.1n 2n; wrdata tr.txt v(in) v(x1.m) v(out) i(vddm)
                            so the header is `time v(in) v(x1.m) v(out) i(vddm)`, a subcircuit's
                            node is v(x1.m) and the source current is -1.2 mA (negative: VDDM
                            delivers).
  measure_ngspice_dc.txt    the same deck's `dc v1 0 1.2 0.4; wrdata dc.txt v(x1.m)`: the sweep's
                            column is named v-sweep.

Two bugs these tests found in measure.py (write read stimulus.RAIL_FRACTION; lowv printed
split_min_mv when a read's SAE was missing) are mended; their tests now pass as plain tests.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES_DIR = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES_DIR))

import measure  # noqa: E402
import stimulus  # noqa: E402  (the same module object that measure imports)
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = stimulus.PERIOD
EDGE = stimulus.EDGE
BITS = stimulus.BITS
MASK = stimulus.MASK
X = stimulus.X
CLK_DELAY = 0.2 * NS          # source edge to the 50% rise of CLK at the controller's pin
T_TOL = 2e-3                  # ns: exact edges, printed with 6 digits


# =================================================================================================
# Helpers: waveforms, tables, running main
# =================================================================================================

class Wave:
    """A piecewise-linear waveform built forward in time, from level at t = 0."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    @property
    def level(self):
        return self.points[-1][1]

    def line(self, t, level):
        """A straight segment from the last point to (t, level)."""
        last = self.points[-1][0]
        assert t >= last, f"wave goes back in time: {t} after {last}"
        if t == last:
            assert level == self.level, "a step at one instant"
            return self
        self.points.append((t, float(level)))
        return self

    def to(self, t50, level, edge=EDGE):
        """A ramp of width edge to level, centred on t50 (its 50% point)."""
        return self.line(t50 - edge / 2, self.level).line(t50 + edge / 2, level)

    def __call__(self, t):
        times, levels = zip(*self.points)
        return np.interp(t, times, levels)


class Sum:
    """The sum of waves (a pulse added on a wave), with all their breakpoints."""

    def __init__(self, *waves):
        self.waves = waves
        self.points = [p for w in waves for p in w.points]

    def __call__(self, t):
        return sum(w(t) for w in self.waves)


def time_grid(stop, waves):
    """Non-uniform steps (13 and 29 ps alternating) plus every breakpoint of every wave, to stop."""
    steps = np.tile([13 * PS, 29 * PS], int(stop / (42 * PS)) + 2)
    base = np.concatenate([[0.0], np.cumsum(steps)])
    breaks = [t for w in waves if hasattr(w, "points") for t, _ in w.points]
    grid = np.union1d(base, breaks)
    grid = np.union1d(np.round(grid[grid < stop], 16), [stop])
    return grid


def write_table(path, names, columns):
    """A wrdata table as ngspice writes it with wr_singlescale and wr_vecnames."""
    data = np.column_stack([columns[n] for n in names])
    header = " ".join(f"{n:<15}" for n in names)
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")


def deck_columns(bench_name, file):
    """The names of the table `file` that benches/BENCH.sp writes: its scale, then its wrdata
    vectors."""
    for line in (BENCHES_DIR / f"{bench_name}.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == "wrdata" and words[1] == file:
            scale = "v-sweep" if bench_name == "snm" else "time"
            return [scale] + [w.lower() for w in words[2:]]
    raise AssertionError(f"benches/{bench_name}.sp writes no table {file}")


def build_table(path, bench_name, waves, stop, drop=(), end=None):
    """Writes `path` (named as the deck names it) with the deck's columns, each from waves (every
    column the deck writes must be given), on a grid to stop; drop omits columns, end cuts the
    table there."""
    names = deck_columns(bench_name, path.name)
    missing = [n for n in names[1:] if n not in waves]
    assert not missing, f"the test gives no wave for {missing}"
    t = time_grid(stop, [waves[n] for n in names[1:]])
    if end is not None:
        t = np.union1d(t[t < end], [end])
    columns = {names[0]: t}
    for n in names[1:]:
        w = waves[n]
        columns[n] = w(t) if callable(w) else np.full_like(t, float(w))
    write_table(path, [n for n in names if n not in drop], columns)
    if path.name == f"{bench_name}.txt" and bench_name in NODE_TABLES:
        _write_nodes(path.parent, bench_name, waves, t)


# read and write also write the critical row's and column's storage nodes to a table of their own
NODE_TABLES = {"read": "read_nodes.txt", "write": "write_nodes.txt"}


def _write_nodes(folder, bench_name, waves, t, extra=None, drop=()):
    """The storage-node table: each node from waves if given there, else held at its rail (Q low,
    QB high); extra overrides (name: wave)."""
    names = deck_columns(bench_name, NODE_TABLES[bench_name])
    columns = {names[0]: t}
    for n in names[1:]:
        w = (extra or {}).get(n, waves.get(n, VDD if n.endswith("_qb)") else 0.0))
        columns[n] = w(t) if callable(w) else np.full_like(t, float(w))
    write_table(folder / NODE_TABLES[bench_name], [n for n in names if n not in drop], columns)


LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run(bench_name, folder, monkeypatch, capsys, vdd=VDD):
    """measure.main on folder; (exit code, {figure: value}, stderr). Every stdout line must be
    `name = number`, each name once."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", repr(vdd))
    rc = measure.main(["measure.py", bench_name])
    out = capsys.readouterr()
    found = {}
    for line in out.out.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        assert match[1] not in found, f"{match[1]} printed twice"
        found[match[1]] = float(match[2])
    return rc, found, out.err


def measured_edges(bench):
    return [e + CLK_DELAY for e in bench.edges()]


def clock_wave(bench, skip=()):
    w = Wave(0.0)
    for k, m in enumerate(measured_edges(bench)):
        if k not in skip:
            w.to(m, VDD).to(m + PERIOD / 2, 0.0)
    return w


def pulses(bench, rise, fall, cycles=None, overrides=None):
    """High from m + rise to m + fall (50% points, in ns after the measured CLK edge m) in each cycle
    of cycles (default all); overrides: {cycle: (rise, fall)} or {cycle: None} (no pulse)."""
    overrides = overrides or {}
    edges = measured_edges(bench)[:-1]
    w = Wave(0.0)
    for k, m in enumerate(edges):
        if cycles is not None and k not in cycles:
            continue
        times = overrides.get(k, (rise, fall))
        if times is None:
            continue
        w.to(m + times[0] * NS, VDD).to(m + times[1] * NS, 0.0)
    return w


def q_waves(bench, latch, delay_of, word_of=lambda word: word, level_of=None):
    """{v(qc): Wave}: Q from the latch's preload; in each read the bits that differ from the word
    read (word_of(word)) move at m + delay_of(index, c) (None: it does not move) to the rail, or to
    level_of(index, c, rail) if given."""
    edges = measured_edges(bench)
    waves = {}
    for c in range(BITS):
        w = Wave(VDD * (latch >> c & 1))
        for index, word, _ in bench.reads():
            level = VDD * (word_of(word) >> c & 1)
            if level_of is not None:
                level = level_of(index, c, level)
            delay = delay_of(index, c)
            if delay is None or level == w.level:
                continue
            w.to(edges[index] + delay, level)
        waves[f"v(q{c})"] = w
    return waves


def bitline_waves(bench, sae_at, split_of, word_of=lambda word: word, prefix="xcrit"):
    """{v(prefix.blc), v(prefix.blbc): Wave}: precharged at VDD; in each read the side that the data
    discharges (BLB for a 1, BL for a 0) falls linearly from m + 0.8 ns to VDD - split at the
    SAE time m + sae_at(index) and holds, then is restored by m + 3.5 ns. split_of(index, c) in
    volts; a negative split discharges the other side (the split's sign against the data)."""
    edges = measured_edges(bench)
    waves = {}
    for c in range(BITS):
        bl, blb = Wave(VDD), Wave(VDD)
        for index, word, _ in bench.reads():
            m, split = edges[index], split_of(index, c)
            falling = blb if word_of(word) >> c & 1 else bl
            if split < 0:
                falling, split = (bl if falling is blb else blb), -split
            ts = m + sae_at(index)
            falling.line(m + 0.8 * NS, VDD).line(ts, VDD - split).line(ts + 0.5 * NS, VDD - split)
            falling.line(m + 3.5 * NS, VDD)
        waves[f"v({prefix}.bl{c})"], waves[f"v({prefix}.blb{c})"] = bl, blb
    return waves


# =================================================================================================
# (0) The benches' cycles that these tests rely on (so a change in stimulus.py shows here first)
# =================================================================================================

def test_bench_cycles_the_tests_rely_on():
    b = stimulus.BENCHES
    assert X == 0xC5A3 and ~X & MASK == 0x3A5C
    first = b["read"].edges()[0]
    assert b["read"].edges()[:2] == pytest.approx([first, first + 10 * NS])
    # the read bench is one preloaded cycle now; its cases are in tests/test_sense.py
    assert b["read"].reads() == [(0, 0xC5A3, MASK)] and b["read"].latch == ~X & MASK
    # the write bench's opening read of ~X is a preload of the Q latches (R18); a write of X cut by
    # RST_N 1.5 ns after its edge (R6), the reset edge, then a write of ~X and its read (R22)
    assert b["write"].reads() == [(1, 0xC5A3, MASK), (5, 0x3A5C, MASK)] and b["write"].latch == 0x3A5C
    assert b["write"].writes() == [(0, 0xC5A3), (4, 0x3A5C)]
    assert [op.kind for op in b["write"].ops] == ["W", "R", "W", "N", "W", "R"] and b["write"].cut == 2
    assert b["write"].ops[2] == stimulus.Op("W", 15, 0xC5A3)
    assert b["write"].reset_fall() == pytest.approx(first + 21.5 * NS)
    assert b["write"].reset_rise() == pytest.approx(first + 37 * NS)
    assert b["write"].write_replica_flipped
    assert b["write"].column_preload == {r: 0 for r in range(15)}
    assert all(bench.cut is None and not bench.write_replica_flipped for name, bench in b.items() if name != "write")
    assert b["lowv"].reads() == [(0, 0x5555, MASK), (1, 0x8000, 0x8000)] and b["lowv"].latch == 0xAAAA
    # rw: the March with D preloaded in place of its first element, four writes and eight reads
    assert len(b["rw"].ops) == 12 and len(b["rw"].reads()) == 8 and len(b["rw"].writes()) == 4
    assert [op.kind for op in b["standby"].ops] == ["N", "N", "N", "N"]
    assert b["standby"].stop() == pytest.approx(first + 41 * NS)
    assert [op.kind for op in b["power"].ops] == ["W", "R", "W", "R", "W", "R"]


# =================================================================================================
# (1) Primitives
# =================================================================================================

# --- read_table ----------------------------------------------------------------------------------

def test_read_table_real_ngspice_tran():
    table = measure.read_table(CASES / "measure_ngspice_tran.txt")
    assert list(table) == ["time", "v(in)", "v(x1.m)", "v(out)", "i(vddm)"]
    t = table["time"]
    assert len(t) == 62 and t[0] == 0.0 and t[-1] == pytest.approx(2 * NS)
    assert np.all(np.diff(t) > 0)
    assert np.allclose(table["i(vddm)"], -1.2e-3)          # VDDM delivers 1.2 mA: negative
    # V1 is pwl(0 0 1n 1.2): v(in) = 1.2 V * t / 1 ns, then 1.2 V
    assert measure.value_at(t, table["v(in)"], 0.5 * NS) == pytest.approx(0.6, abs=1e-9)
    assert measure.crossing(t, table["v(in)"], 0.6, "rise", 0, 2 * NS) == pytest.approx(0.5 * NS, abs=1e-15)
    assert measure.column(table, "V(IN)") is table["v(in)"]   # names are case-blind


def test_read_table_real_ngspice_dc():
    table = measure.read_table(CASES / "measure_ngspice_dc.txt")
    assert list(table) == ["v-sweep", "v(x1.m)"]
    assert table["v-sweep"] == pytest.approx([0, 0.4, 0.8, 1.2])
    assert table["v(x1.m)"] == pytest.approx([0, 0.4 * 2 / 3, 0.8 * 2 / 3, 0.8])


def _good_lines():
    return (CASES / "measure_ngspice_tran.txt").read_text().splitlines()


def _write_lines(tmp_path, lines, name="t.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_garbled_number(tmp_path):
    lines = _good_lines()
    lines[10] = lines[10].replace("e-", "#e-", 1)
    with pytest.raises(MeasureError, match=":11: not a number"):
        measure.read_table(_write_lines(tmp_path, lines))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_read_table_not_finite(tmp_path, value):
    lines = _good_lines()
    words = lines[7].split()
    words[2] = value
    lines[7] = " ".join(words)
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_table(_write_lines(tmp_path, lines))


def test_read_table_short_row(tmp_path):
    lines = _good_lines()
    lines[20] = " ".join(lines[20].split()[:-1])
    with pytest.raises(MeasureError, match=":21: 4 values under 5 names"):
        measure.read_table(_write_lines(tmp_path, lines))


def test_read_table_long_row(tmp_path):
    lines = _good_lines()
    lines[20] += " 1.0e+00"
    with pytest.raises(MeasureError, match="6 values under 5 names"):
        measure.read_table(_write_lines(tmp_path, lines))


def test_read_table_cut_inside_a_row(tmp_path):
    """A run killed while writing: the last line ends inside a number's row."""
    text = (CASES / "measure_ngspice_tran.txt").read_text()
    path = tmp_path / "t.txt"
    path.write_text(text[: text.index("\n", 2000) + 30])
    with pytest.raises(MeasureError, match="values under 5 names"):
        measure.read_table(path)


@pytest.mark.parametrize("keep", [0, 1, 2], ids=["empty", "header_only", "one_row"])
def test_read_table_empty_or_too_short(tmp_path, keep):
    path = tmp_path / "t.txt"
    path.write_text("\n".join(_good_lines()[:keep]) + ("\n" if keep else ""))
    with pytest.raises(MeasureError, match="too short"):
        measure.read_table(path)


def test_read_table_blank_lines_only(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("\n  \n\n")
    with pytest.raises(MeasureError, match="too short"):
        measure.read_table(path)


def test_read_table_time_goes_back(tmp_path):
    lines = _good_lines()
    lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(MeasureError, match="does not rise"):
        measure.read_table(_write_lines(tmp_path, lines))


def test_read_table_repeated_names(tmp_path):
    lines = _good_lines()
    lines[0] = lines[0].replace("v(out)", "v(in)")
    with pytest.raises(MeasureError, match="repeated names"):
        measure.read_table(_write_lines(tmp_path, lines))


def test_table_without_header_fails(tmp_path):
    """wr_vecnames unset: the first line is numbers; the table can't be read by name."""
    path = _write_lines(tmp_path, _good_lines()[1:])
    with pytest.raises(MeasureError):
        measure.column(measure.read_table(path), "time")


def test_column_missing():
    with pytest.raises(MeasureError, match="no column v\\(q0\\)"):
        measure.column({"time": np.zeros(3)}, "v(q0)")


# --- crossing, value_at ---------------------------------------------------------------------------

T5 = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
V5 = np.array([0.0, 0.2, 1.0, 1.0, 0.0])


def test_crossing_rise_and_fall_interpolated():
    assert measure.crossing(T5, V5, 0.6, "rise", 0, 4) == pytest.approx(1.5)   # 1 + 0.4/0.8
    assert measure.crossing(T5, V5, 0.6, "fall", 0, 4) == pytest.approx(3.4)   # 3 + 0.4/1.0
    assert measure.crossing(T5, V5, 0.1, "rise", 0, 4) == pytest.approx(0.5)
    assert measure.crossing(T5, V5, 0.1, "fall", 0, 4) == pytest.approx(3.9)


def test_crossing_window_bounds():
    assert measure.crossing(T5, V5, 0.6, "rise", 2, 4) is None        # the rise lies before
    assert measure.crossing(T5, V5, 0.6, "fall", 0, 3) is None        # the fall lies after
    assert measure.crossing(T5, V5, 0.6, "fall", 3, 4) == pytest.approx(3.4)
    t = np.arange(6.0)
    v = np.array([0, 1, 0, 1, 0, 1.0])
    assert measure.crossing(t, v, 0.5, "rise", 0, 5) == pytest.approx(0.5)   # the first one
    assert measure.crossing(t, v, 0.5, "rise", 1, 5) == pytest.approx(2.5)
    assert measure.crossing(t, v, 0.5, "rise", 3, 5) == pytest.approx(4.5)


def test_crossing_absent_is_none():
    assert measure.crossing(T5, V5, 1.5, "rise", 0, 4) is None
    assert measure.crossing(T5, V5, -0.5, "fall", 0, 4) is None
    assert measure.crossing(T5, np.full(5, 0.3), 0.3, "fall", 0, 4) is None


@pytest.mark.parametrize("start, stop", [(1.2, 1.8), (0.5, 1.5), (5.0, 6.0)])
def test_crossing_window_with_too_few_points_raises(start, stop):
    with pytest.raises(MeasureError, match="holds [01] points"):
        measure.crossing(T5, V5, 0.6, "rise", start, stop)


def test_crossing_edge_name():
    with pytest.raises(ValueError):
        measure.crossing(T5, V5, 0.6, "up", 0, 4)


def test_value_at():
    assert measure.value_at(T5, V5, 1.25) == pytest.approx(0.4)
    assert measure.value_at(T5, V5, 0.0) == 0.0 and measure.value_at(T5, V5, 4.0) == 0.0
    for when in (-1e-12, 4.000001):
        with pytest.raises(MeasureError, match="outside the run"):
            measure.value_at(T5, V5, when)


# --- bit -----------------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.2, 1.0, 1.32])
def test_bit_thresholds_at_10_percent_of_vdd(vdd):
    eps = 1e-6
    assert measure.bit(0.9 * vdd + eps, vdd) == 1        # just inside the high rail
    assert measure.bit(0.9 * vdd - eps, vdd) is None     # just outside
    assert measure.bit(0.1 * vdd - eps, vdd) == 0        # just inside the low rail
    assert measure.bit(0.1 * vdd + eps, vdd) is None     # just outside
    assert measure.bit(0.5 * vdd, vdd) is None
    assert measure.bit(vdd + 0.05, vdd) == 1 and measure.bit(-0.05, vdd) == 0


def test_bit_threshold_scales_with_vdd():
    assert measure.bit(0.95, 1.0) == 1 and measure.bit(0.95, 1.2) is None
    assert measure.bit(0.11, 1.2) == 0 and measure.bit(0.11, 1.0) is None


# --- time_above, average --------------------------------------------------------------------------

def _square(t_on, t_off, edge=1 * PS):
    """Ideal pulse 0 -> 1 -> 0 with edges centred on t_on and t_off."""
    return Wave(0.0).to(t_on, 1.0, edge).to(t_off, 0.0, edge)


def test_time_above_two_known_pulses():
    a, b = _square(1 * NS, 4 * NS), _square(2 * NS, 6 * NS)
    t = time_grid(10 * NS, [a, b])
    tol = 2 * PS   # the grid of time_above is 0.5 ps on 10 ns
    assert measure.time_above(t, a(t), b(t), 0.5, 0, 10 * NS) == pytest.approx(2 * NS, abs=tol)
    assert measure.time_above(t, b(t), a(t), 0.5, 0, 10 * NS) == pytest.approx(2 * NS, abs=tol)
    assert measure.time_above(t, a(t), b(t), 0.5, 3 * NS, 10 * NS) == pytest.approx(1 * NS, abs=tol)
    assert measure.time_above(t, a(t), a(t), 0.5, 0, 10 * NS) == pytest.approx(3 * NS, abs=tol)
    c = _square(5 * NS, 7 * NS)
    assert measure.time_above(t, a(t), c(t), 0.5, 0, 10 * NS) == 0.0


def test_time_above_level():
    """A ramp pulse: above 0.25 for longer than above 0.75."""
    w = Wave(0.0).line(1 * NS, 0.0).line(2 * NS, 1.0).line(3 * NS, 1.0).line(4 * NS, 0.0)
    t = time_grid(5 * NS, [w])
    one = np.ones_like(t)
    assert measure.time_above(t, w(t), one, 0.25, 0, 5 * NS) == pytest.approx(2.5 * NS, abs=2 * PS)
    assert measure.time_above(t, w(t), one, 0.75, 0, 5 * NS) == pytest.approx(1.5 * NS, abs=2 * PS)


def test_average_ramp_non_uniform_steps():
    t = np.concatenate([[0.0], np.cumsum(np.tile([0.07, 0.31, 0.013], 40))]) * NS
    t = t[t <= 10 * NS]
    v = t / (10 * NS)
    # window ends fall between samples: the mean of a ramp is its midpoint value
    assert measure.average(t, v, 2.5 * NS, 7.3 * NS) == pytest.approx((2.5 + 7.3) / 20, rel=1e-9)
    assert measure.average(t, 3 - 2 * v, 1 * NS, 9 * NS) == pytest.approx(2.0, rel=1e-9)


def test_average_square_wave_non_uniform_steps():
    """1 for 3 ns of every 10 (1 ps edges centred on 1 and 4 ns), sampled on 13/29 ps steps."""
    w = Wave(0.0)
    for k in range(3):
        w.to((10 * k + 1) * NS, 1.0, PS).to((10 * k + 4) * NS, 0.0, PS)
    t = time_grid(30 * NS, [w])
    assert measure.average(t, w(t), 0, 30 * NS) == pytest.approx(0.3, rel=1e-9)
    assert measure.average(t, w(t), 10 * NS, 20 * NS) == pytest.approx(0.3, rel=1e-9)
    assert measure.average(t, w(t), 12 * NS, 20 * NS) == pytest.approx(2 / 8, rel=1e-9)
    assert measure.average(t, w(t), 2 * NS, 13 * NS) == pytest.approx(4 / 11, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 5 * NS), (1 * NS, 11 * NS), (5 * NS, 5 * NS), (6 * NS, 5 * NS)])
def test_average_window_outside_raises(start, stop):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasureError, match="not inside the run"):
        measure.average(t, t, start, stop)


# --- snm_lobes -----------------------------------------------------------------------------------

def _step_curves(vm_a, vm_b, vdd=VDD):
    """Ideal step inverters: A is y = f(x) (vdd left of vm_a, 0 right of it), B is x = g(y) (vdd
    below vm_b, 0 above), as corner points. The lobes are rectangles: the upper-left one (where A
    lies above B) is x in [0, vm_a], y in [vm_b, vdd]; the lower-right one x in [vm_a, vdd], y in
    [0, vm_b]. The largest square in a rectangle has the shorter side."""
    x_a, y_a = [0, vm_a, vm_a, vdd], [vdd, vdd, 0, 0]
    x_b, y_b = [vdd, vdd, 0, 0], [0, vm_b, vm_b, vdd]
    return x_a, y_a, x_b, y_b


def test_snm_ideal_steps_mirrored():
    """Both inverters switch at VDD/2: each lobe is a VDD/2 square."""
    lobes = measure.snm_lobes(*_step_curves(VDD / 2, VDD / 2))
    assert lobes == pytest.approx((VDD / 2, VDD / 2), abs=1e-3)


def test_snm_asymmetric_steps_both_orders():
    vm_a, vm_b = 0.50, 0.65
    one = min(vm_a, VDD - vm_b)       # 0.50: upper-left, A above B
    two = min(VDD - vm_a, vm_b)       # 0.65: lower-right
    x_a, y_a, x_b, y_b = _step_curves(vm_a, vm_b)
    assert measure.snm_lobes(x_a, y_a, x_b, y_b) == pytest.approx((one, two), abs=1e-6)
    # the curves given the other way round: the pair swaps
    assert measure.snm_lobes(x_b, y_b, x_a, y_a) == pytest.approx((two, one), abs=1e-6)
    # the half-cells swapped (the butterfly mirrored in y = x): the pair swaps
    assert measure.snm_lobes(y_b, x_b, y_a, x_a) == pytest.approx((two, one), abs=1e-6)


def _pwl_inverter(v, vm, gain, vdd=VDD):
    return np.clip(vdd / 2 - gain * (v - vm), 0, vdd)


def _largest_squares_brute_force(f, g, vdd=VDD, n=4001):
    """Independent of snm_lobes: for decreasing f (A: y = f(x)) and g (B: x = g(y)), a square
    [x0, x0+s] x [y0, y0+s] lies in the upper-left lobe iff x0 >= g(y0) and y0 + s <= f(x0 + s);
    the best x0 for a given y0 is g(y0), and s follows by bisection. The lower-right lobe likewise
    with the roles of x and y exchanged."""
    def best(inner, outer):
        start = np.linspace(0, vdd, n)
        x0 = inner(start)

        def room(s):
            return outer(x0 + s) - start - s

        lo, hi = np.zeros(n), np.full(n, vdd)
        for _ in range(60):
            mid = (lo + hi) / 2
            fits = room(mid) >= 0
            lo, hi = np.where(fits, mid, lo), np.where(fits, hi, mid)
        return float(np.max(np.where(room(np.zeros(n)) >= 0, lo, 0.0)))
    return best(g, f), best(f, g)


@pytest.mark.parametrize("vm_a, gain_a, vm_b, gain_b", [(0.55, 3.0, 0.45, 4.0), (0.45, 4.0, 0.55, 3.0)])
def test_snm_finite_gain_against_brute_force(vm_a, gain_a, vm_b, gain_b):
    sweep = np.arange(0, VDD + 1e-9, 0.002)
    f = lambda x: _pwl_inverter(x, vm_a, gain_a)  # noqa: E731
    g = lambda y: _pwl_inverter(y, vm_b, gain_b)  # noqa: E731
    want = _largest_squares_brute_force(f, g)
    assert abs(want[0] - want[1]) > 0.03     # an asymmetric butterfly
    got = measure.snm_lobes(sweep, f(sweep), g(sweep), sweep)
    assert got == pytest.approx(want, abs=1.5e-3)
    # the curves given the other way round, and the half-cells swapped (mirrored in y = x)
    assert measure.snm_lobes(g(sweep), sweep, sweep, f(sweep)) == pytest.approx(want[::-1], abs=1.5e-3)
    assert measure.snm_lobes(sweep, g(sweep), f(sweep), sweep) == pytest.approx(want[::-1], abs=1.5e-3)


def test_snm_monostable_lobe_is_zero():
    """Two straight inverters offset by 0.2 V: A (y = 1.2 - x) lies above B (x = 1.0 - y)
    everywhere; the band between them holds a square of side 0.1 V (lower-left corner on B,
    upper-right on A: y0 + s = 1.2 - x0 - s with y0 = 1.0 - x0). The other lobe does not exist."""
    sweep = np.arange(0, VDD + 1e-9, 0.002)
    x_a, y_a = sweep, VDD - sweep
    y_b = sweep
    x_b = np.clip(1.0 - sweep, 0, VDD)
    assert measure.snm_lobes(x_a, y_a, x_b, y_b) == pytest.approx((0.1, 0.0), abs=1e-6)
    assert measure.snm_lobes(x_b, y_b, x_a, y_a) == pytest.approx((0.0, 0.1), abs=1e-6)


def test_snm_curves_that_do_not_overlap_raise():
    with pytest.raises(MeasureError, match="do not overlap"):
        measure.snm_lobes([0, 0.1], [1.2, 1.1], [1.2, 1.1], [0.9, 1.2])


# =================================================================================================
# (2) The benches end to end
# =================================================================================================

def test_main_usage_and_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py"]) == 2
    assert measure.main(["measure.py", "nosuch"]) == 2
    monkeypatch.delenv("SIGNOFF_VDD")
    assert measure.main(["measure.py", "read"]) == 2
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    assert measure.main(["measure.py", "read"]) == 2
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["measure.py", "read"]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench_name", sorted(measure.BENCHES))
def test_every_bench_fails_on_an_empty_folder(bench_name, tmp_path, monkeypatch, capsys):
    rc, found, err = run(bench_name, tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no such table" in err


def test_cli_exits_non_zero_on_missing_table(tmp_path):
    """The post command itself: python benches/measure.py read, on an empty folder."""
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(BENCHES_DIR / "measure.py"), "read"], env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "no such table" in done.stderr and done.stdout == ""


# --- snm -----------------------------------------------------------------------------------------

def _write_snm(folder, vm_a, vm_b, vdd=VDD, sweep_top=None):
    """Steep (1000 V/V) inverters switching at vm_a (Xa: Q against its forced QB) and vm_b (Xb: QB
    against its forced Q), swept 0 to VDD in 2 mV as the deck's dc does."""
    sweep = np.arange(0, (sweep_top or vdd) + 1e-9, 0.002)
    write_table(folder / "snm_a.txt", deck_columns("snm", "snm_a.txt"),
                {"v-sweep": sweep, "v(xa.q)": _pwl_inverter(sweep, vm_a, 1000, vdd)})
    write_table(folder / "snm_b.txt", deck_columns("snm", "snm_b.txt"),
                {"v-sweep": sweep, "v(xb.qb)": _pwl_inverter(sweep, vm_b, 1000, vdd)})


@pytest.mark.parametrize("vm_a, vm_b, lobes", [(0.50, 0.65, (500, 650)), (0.65, 0.50, (650, 500))])
def test_snm_known_answer_both_orders(vm_a, vm_b, lobes, tmp_path, monkeypatch, capsys):
    """Upper-left lobe min(vm_a, VDD - vm_b), lower-right min(VDD - vm_a, vm_b); swapping the two
    half-cells swaps the lobes and keeps read_snm_mv, the smaller."""
    _write_snm(tmp_path, vm_a, vm_b)
    rc, found, _ = run("snm", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["snm_lobe1_mv"] == pytest.approx(lobes[0], abs=3)
    assert found["snm_lobe2_mv"] == pytest.approx(lobes[1], abs=3)
    assert found["read_snm_mv"] == pytest.approx(500, abs=3)
    assert set(found) == {"snm_lobe1_mv", "snm_lobe2_mv", "read_snm_mv"}


def test_snm_sweep_short_of_vdd_fails(tmp_path, monkeypatch, capsys):
    _write_snm(tmp_path, 0.6, 0.6, sweep_top=1.0)
    rc, found, err = run("snm", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "sweep" in err and found == {}


def test_snm_missing_second_table_fails(tmp_path, monkeypatch, capsys):
    _write_snm(tmp_path, 0.6, 0.6)
    (tmp_path / "snm_b.txt").unlink()
    rc, found, err = run("snm", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "snm_b.txt" in err and found == {}


# --- read ----------------------------------------------------------------------------------------

# The read bench (one cycle, row 15 and the Q latches preloaded) and its figures, the access
# segments, the untracked share and SAE's rise among them, are tested in tests/test_sense.py.


# --- write ---------------------------------------------------------------------------------------

WRITE = stimulus.BENCHES["write"]
WL_RISE, WL_FALL, WEN_RISE = 0.8, 2.8, 0.6      # ns after the measured CLK edge


@pytest.fixture
def rail_fix():
    """Once worked round a bug of measure.write (it read stimulus.RAIL_FRACTION, which stimulus.py
    does not define); the bug is mended and this fixture now does nothing."""


RESET_AT, RESET_WL, A_MOVE = 1.5, 0.4, 0.35     # ns: RST_N's fall after the cut cycle's edge, the
                                                # wordline's fall after it, the address's move after
                                                # the last edge


def _write_write(folder, flips=(0.3, 0.5), wen_falls=(2.0, 2.2), glitches=(), go=None, done=None,
                 no_flip=(), no_wl=(), q_level=None, drop=(), end=None, reset_at=RESET_AT,
                 wl_after_reset=RESET_WL, a_moves=None, column=None, taps=None, rwl_lags=(0.1, 0.1),
                 pre_n_after=(0.3, 0.3)):
    """The write bench: W15 X, R15 (X), W15 X cut by reset, the reset edge, W15 ~X, R15 (~X), the Q
    latches preloaded at ~X. The far cell's Q - QB crosses
    zero flips[i] ns after its wordline's 50% rise in write i; WEN is high from 0.6 ns to
    wen_falls[i] ns, so the window (WL and WEN both above VDD/2) is wen_falls[i] - 0.8 ns.
    glitches: [(cycle, bit, fraction of VDD)], a pulse on Q during that cycle. go, done:
    overrides of their pulses {cycle: (rise, fall)}. no_flip, no_wl: write numbers (0, 1) whose
    cell does not flip / whose wordline does not rise. q_level: {(read index, bit): final voltage}.
    The cut write (cycle 2): RST_N's 50% fall reset_at ns after its edge and its rise 3 ns before
    the edge after the reset edge; GO falls 0.1 ns and the wordline wl_after_reset ns after the
    fall, WEN 0.2 ns after the wordline, no DONE; the far cell does not flip. The address is 1111
    from 0.3 ns after the first edge, moves to 0000 a_moves[b] ns after the reset edge (default
    A_MOVE for every bit; None: that bit does not move) and back to 1111 0.3 ns after the next.
    column: {row: [(time in ns from the run's start, Q's level as a fraction of VDD)]}, the moves of
    a cell of column 15 (rows 0 to 14 hold 0). taps: {tap: [(time in ns, level as a fraction of
    VDD)]}, the moves of a write-replica tap (a cell's QB) from its restored level, VDD (default:
    each tap falls 2 ns after every write's edge, the cut one's too, and is restored 3 ns later).
    RWL_FAR follows the far wordline 0.05 ns later on its rise and rwl_lags[i] ns later on its fall in
    write i (0.1 ns in the other cycles); PRE_N is high from 0.4 ns and falls pre_n_after[i] ns after
    the wordline's 50% fall in write i (0.3 ns in the other cycles)."""
    q_level = q_level or {}
    column = column or {}
    edges = measured_edges(WRITE)
    write_cycles = [index for index, _ in WRITE.writes()]
    cut = WRITE.cut
    a_moves = a_moves or [A_MOVE] * 4
    wl_fall = reset_at + wl_after_reset

    go = dict(go or {})
    go.setdefault(cut, (0.3, reset_at + 0.1))
    go.setdefault(cut + 1, None)
    done = dict(done or {})
    done.setdefault(cut, None)
    done.setdefault(cut + 1, None)
    waves = {
        "v(clk)": clock_wave(WRITE),
        "v(go)": pulses(WRITE, 0.3, 3.0, overrides=go),
        "v(done)": pulses(WRITE, 2.6, 3.4, overrides=done),
        "v(xcrit.wl15)": pulses(WRITE, WL_RISE, WL_FALL,
                                overrides={write_cycles[i]: None for i in no_wl} | {cut: (WL_RISE, wl_fall),
                                                                                    cut + 1: None}),
        "v(xcrit.xper.wen)": pulses(WRITE, WEN_RISE, 0, cycles=set(write_cycles) | {cut},
                                    overrides={k: (WEN_RISE, wen_falls[i]) for i, k in enumerate(write_cycles)}
                                    | {cut: (WEN_RISE, wl_fall + 0.2)}),
        "v(rst_n)": Wave(0.0).to(0.6 * NS, VDD).to(edges[cut] + reset_at * NS, 0.0).to(edges[cut + 2] - 3 * NS, VDD),
    }
    for b in range(4):
        a = Wave(0.0).to(edges[0] + 0.3 * NS, VDD)
        if a_moves[b] is not None:
            a.to(edges[cut + 1] + a_moves[b] * NS, 0.0).to(edges[cut + 2] + 0.3 * NS, VDD)
        waves[f"v(a{b})"] = a
    for row in range(15):
        q = Wave(0.0)
        for time, level in column.get(row, []):
            q.to(time * NS, level * VDD)
        waves[f"v(xcrit.xcore.xarr_xr{row}_xc15_q)"] = q
        waves[f"v(xcrit.xcore.xarr_xr{row}_xc15_qb)"] = _mirror(q)
    # the far cell: row 15, column 15; ~X's bit 15 is 0, X's is 1
    q, qb = Wave(0.0), Wave(VDD)
    for i, (index, word) in enumerate(WRITE.writes()):
        if i in no_flip:
            continue
        cross = edges[index] + (WL_RISE + flips[i]) * NS
        new = word >> 15 & 1
        q.to(cross, VDD * new)
        qb.to(cross, VDD * (1 - new))
    waves[measure.FAR_Q], waves[measure.FAR_QB] = q, qb
    waves |= q_waves(WRITE, WRITE.latch, lambda index, c: 2.0 * NS,
                     level_of=lambda index, c, rail: q_level.get((index, c), rail))
    for cycle, c, fraction in glitches:
        base, m = waves[f"v(q{c})"], edges[cycle]
        sign = -1 if base(m) > VDD / 2 else 1
        bump = Wave(0.0).to(m + 1.0 * NS, sign * fraction * VDD).to(m + 1.5 * NS, 0.0)
        waves[f"v(q{c})"] = Sum(base, bump)
    build_table(folder / "write.txt", "write", waves, WRITE.stop(), drop, end)
    # the write replica's taps: restored (Q low) at every write's edge, flipped in each write
    if taps is None:
        flipped = [(edges[k] / NS + 2.0, 0.0) for k in write_cycles + [cut]]
        taps = {name: sorted(flipped + [(time + 3.0, 1.0) for time, _ in flipped])
                for name in measure.WRITE_REPLICA_TAPS}
    replica = {}
    for name in measure.WRITE_REPLICA_TAPS:
        tap = Wave(VDD)
        for time, level in taps.get(name, []):
            tap.to(time * NS, level * VDD)
        replica[name] = tap
    full = {k: i for i, k in enumerate(write_cycles)}
    replica["v(xcrit.rwl)"] = pulses(WRITE, WL_RISE + 0.05, WL_FALL + 0.1,
                                     overrides={k: (WL_RISE + 0.05, WL_FALL + rwl_lags[i]) for k, i in full.items()}
                                     | {cut: (WL_RISE + 0.05, wl_fall + 0.1), cut + 1: None})
    replica["v(xcrit.pre_n)"] = pulses(WRITE, 0.4, WL_FALL + 0.3,
                                       overrides={k: (0.4, WL_FALL + pre_n_after[i]) for k, i in full.items()}
                                       | {cut: (0.4, wl_fall + 0.3), cut + 1: None})
    build_table(folder / "write_replica.txt", "write", replica, WRITE.stop(), drop, end)


def _mirror(wave):
    """VDD - wave, with the same breakpoints (a cell's QB against its Q)."""
    m = Wave(VDD - wave.points[0][1])
    m.points = [(t, VDD - v) for t, v in wave.points]
    return m


def test_write_runs_on_a_good_table(tmp_path, monkeypatch, capsys):
    _write_write(tmp_path)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["errors"] == 0


@pytest.mark.parametrize("flips, wen_falls, flip, window, ratio, ratio_max", [
    ((0.3, 0.5), (2.0, 2.2), 0.5, 1.2, 2.8, 4.0),     # 1.2 / 0.3 and 1.4 / 0.5
    ((0.5, 0.3), (2.0, 2.2), 0.5, 1.2, 2.4, 1.4 / 0.3),
    ((0.3, 0.5), (2.2, 2.0), 0.5, 1.2, 2.4, 1.4 / 0.3),
    ((0.5, 0.3), (2.2, 2.0), 0.5, 1.2, 2.8, 4.0),
], ids=["slow_second", "slow_first", "short_first_wen_swapped", "both_swapped"])
def test_write_known_answer(flips, wen_falls, flip, window, ratio, ratio_max, rail_fix, tmp_path, monkeypatch,
                            capsys):
    """flip_ns is the slower flip, window_ns the shorter window, window_over_flip and
    window_over_flip_max the least and greatest ratio of each write's own window and flip (so a
    pairing of one write's window with the other's flip is caught)."""
    _write_write(tmp_path, flips, wen_falls)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert set(found) == {"q_changes", "overruns", "errors", "found_flip", "window_ns", "flip_ns",
                          "window_over_flip", "window_over_flip_max", "found_done_fall", "t_clk_done_fall_ns",
                          "write_replica_unrestored", "found_reset", "reset_mid_write", "reset_column_changes",
                          "reset_rst_to_go_ns", "reset_wl_to_a_ns",
                          "nodes_cells", "node_max_v", "node_min_v", "far_node_max_v", "far_node_min_v",
                          "found_done_fall_read", "t_clk_done_fall_read_ns", "found_ends", "wl_at_pre_n_fall_mv",
                          "wl_at_wen_fall_mv", "wl_before_rwl_fall_ns"}
    assert found["q_changes"] == 0 and found["overruns"] == 0 and found["errors"] == 0
    assert found["found_flip"] == 1
    assert found["flip_ns"] == pytest.approx(flip, abs=T_TOL)
    assert found["window_ns"] == pytest.approx(window, abs=T_TOL)
    assert found["window_over_flip"] == pytest.approx(ratio, rel=2e-3)
    assert found["window_over_flip_max"] == pytest.approx(ratio_max, rel=2e-3)


# The write cut by reset (R6): the last edge is 10 ns after the cut cycle's, so with the defaults
# the address moves 10 + 0.35 - (1.5 + 0.4) = 8.45 ns after the wordline's fall.

def test_write_reset_known_answer(tmp_path, monkeypatch, capsys):
    _write_write(tmp_path)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_reset"] == 1 and found["reset_mid_write"] == 1
    assert found["reset_column_changes"] == 0
    assert found["reset_rst_to_go_ns"] == pytest.approx(0.1, abs=T_TOL)
    assert found["reset_wl_to_a_ns"] == pytest.approx(8.45, abs=T_TOL)
    assert found["errors"] == 0 and found["overruns"] == 0 and found["q_changes"] == 0


@pytest.mark.parametrize("a_moves, first", [
    ([0.35, 0.5, 0.30, 0.6], 0.30), ([0.30, 0.6, 0.35, 0.5], 0.30), ([None, 0.7, None, 0.45], 0.45),
], ids=["third_first", "first_first", "two_stay"])
def test_write_reset_first_address_move(a_moves, first, tmp_path, monkeypatch, capsys):
    """The first bit to move counts, whichever it is; a bit that stays is not a move."""
    _write_write(tmp_path, a_moves=a_moves)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_reset"] == 1
    assert found["reset_wl_to_a_ns"] == pytest.approx(10 + first - 1.9, abs=T_TOL)


def test_write_reset_address_under_open_wordline_is_negative(tmp_path, monkeypatch, capsys):
    """An address bit that moves 0.2 ns before the wordline closes (a reset acting on A at once, the
    fault R6 names): the figure is negative, so the row's min of 0 catches it."""
    _write_write(tmp_path, a_moves=[0.35, 0.35, -8.3, 0.35])    # 1.5 + 0.4 - 0.2 ns after the cut edge
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_reset"] == 1
    assert found["reset_wl_to_a_ns"] == pytest.approx(-0.2, abs=T_TOL)


def test_write_reset_after_the_wordline_closed_is_not_mid_write(tmp_path, monkeypatch, capsys):
    """RST_N falls after the wordline has closed: the case tests nothing, so found_reset is 0 and the
    timing is not printed."""
    _write_write(tmp_path, reset_at=3.5, wl_after_reset=-1.0)    # wordline down at 2.5 ns
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["reset_mid_write"] == 0 and found["found_reset"] == 0
    assert "reset_wl_to_a_ns" not in found and "reset_rst_to_go_ns" not in found


def test_write_reset_no_address_move(tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, a_moves=[None] * 4)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_reset"] == 0 and "reset_wl_to_a_ns" not in found


@pytest.mark.parametrize("column, changed", [
    ({0: [(54.5, 1.0)]}, 1),                                  # row 0 flips at the end of the run
    ({3: [(50.0, 0.8), (51.0, 0.0)]}, 1),                     # flips and comes back: still counted
    ({0: [(54.5, 1.0)], 14: [(20.0, 1.0)]}, 2),
    ({7: [(50.0, 0.3)]}, 1),                                  # ends off its rail, no flip
    ({7: [(50.0, 0.05), (51.0, 0.0)]}, 0),                    # a 5% bump: no change
], ids=["row0", "back_again", "two", "off_rail", "bump"])
def test_write_reset_column_changes(column, changed, tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, column=column)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["reset_column_changes"] == changed
    assert found["errors"] == 0      # the row of its own, not write_readback's errors


def test_write_reset_q_change_in_the_cut_cycle(tmp_path, monkeypatch, capsys):
    """Q must hold through the cut write too (R3)."""
    _write_write(tmp_path, glitches=[(WRITE.cut, 6, 0.5)])
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["q_changes"] == 1


@pytest.mark.parametrize("glitches, moved", [
    ([(0, 3, 0.5)], 1), ([(2, 3, 0.15)], 1), ([(0, 3, 0.08)], 0),
    ([(0, 3, 0.5), (2, 8, 0.5)], 2),
    ([(1, 3, 0.5)], 0),               # a pulse in a read cycle, gone by its sampling edge
], ids=["half_vdd", "15pct", "8pct", "two_bits", "in_a_read"])
def test_write_q_changes(glitches, moved, rail_fix, tmp_path, monkeypatch, capsys):
    """A Q bit that moves by more than 10% of VDD during a write cycle counts (R3)."""
    _write_write(tmp_path, glitches=glitches)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["q_changes"] == moved
    assert found["errors"] == moved and found["overruns"] == 0


@pytest.mark.parametrize("done, fall", [
    ({0: (2.6, 3.4), 4: (2.6, 5.1)}, 5.1), ({0: (2.6, 5.1), 4: (2.6, 3.4)}, 5.1), ({0: (1.0, 7.05), 4: (2.0, 6.9)}, 7.05),
], ids=["second_later", "first_later", "rise_differs"])
def test_write_done_fall_known_answer(done, fall, tmp_path, monkeypatch, capsys):
    """CLK to DONE's 50% fall: the slower of the two writes that run to their end, whichever it is."""
    _write_write(tmp_path, done=done)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_done_fall"] == 1
    assert found["t_clk_done_fall_ns"] == pytest.approx(fall, abs=T_TOL)


@pytest.mark.parametrize("done", [{4: None}, {0: (2.6, 10.4)}], ids=["no_done", "falls_after_the_next_edge"])
def test_write_done_fall_not_found(done, tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, done=done)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_done_fall"] == 0 and "t_clk_done_fall_ns" not in found


def _edge_ns(index):
    return measured_edges(WRITE)[index] / NS


@pytest.mark.parametrize("taps, unrestored", [
    (None, 0),                                                                        # restored each time
    ({"v(xcrit.wqb1)": [(0.5, 0.0), (_edge_ns(0) + 0.5, 1.0)]}, 1),                    # flipped at the first edge
    ({"v(xcrit.wqb2)": [(_edge_ns(2) + 1.0, 0.0)]}, 1),                                # left by the cut write
    ({"v(xcrit.wqb1)": [(_edge_ns(0) - 1.0, 0.5), (_edge_ns(0) + 0.5, 1.0)],
      "v(xcrit.wqb2)": [(_edge_ns(2) - 1.0, 0.88), (_edge_ns(2) + 0.5, 1.0)]}, 2),      # half way; 12% off VDD
    ({"v(xcrit.wqb1)": [(_edge_ns(4) - 1.0, 0.92), (_edge_ns(4) + 0.5, 1.0)]}, 0),     # 8%: within the rail
], ids=["restored", "first_write", "after_the_cut", "half_and_12pct", "8pct"])
def test_write_replica_unrestored(taps, unrestored, tmp_path, monkeypatch, capsys):
    """R22: a write whose CLK edge finds a write-replica tap (QB) off VDD (outside 10% of VDD) counts,
    the cut write too; each write once, however many taps."""
    _write_write(tmp_path, taps=taps)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["write_replica_unrestored"] == unrestored


@pytest.mark.parametrize("go, done", [({1: (0.3, 10.1)}, None), (None, {3: (2.6, 10.1)})], ids=["go", "done"])
def test_write_overrun(go, done, rail_fix, tmp_path, monkeypatch, capsys):
    """GO (or DONE) still high at the next CLK edge: the cycle overran."""
    _write_write(tmp_path, go=go, done=done)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["overruns"] == 1 and found["errors"] == 1 and found["q_changes"] == 0


def test_write_readback_error(rail_fix, tmp_path, monkeypatch, capsys):
    """The read back of X (op 1) leaves bit 5 (a 1) at VDD/2: one error, not a Q change."""
    _write_write(tmp_path, q_level={(1, 5): VDD / 2})
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["errors"] == 1 and found["q_changes"] == 0 and found["overruns"] == 0


@pytest.mark.parametrize("no_flip, no_wl", [((1,), ()), ((), (0,))], ids=["cell_stays", "wl_never_rises"])
def test_write_flip_not_found(no_flip, no_wl, rail_fix, tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, no_flip=no_flip, no_wl=no_wl)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_flip"] == 0
    assert "flip_ns" not in found and "window_over_flip" not in found
    if no_wl:
        assert found["window_ns"] == 0.0       # no wordline: no window
    else:
        assert found["window_ns"] == pytest.approx(1.2, abs=T_TOL)


@pytest.mark.parametrize("name", ["v(xcrit.xper.wen)", measure.FAR_QB, "v(q15)", "v(done)", "v(rst_n)",
                                  "v(a2)", "v(xcrit.xcore.xarr_xr0_xc15_qb)", "v(xcrit.wqb2)"])
def test_write_missing_column_fails(name, rail_fix, tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, drop={name})
    rc, found, err = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 1 and f"no column {name}" in err


def test_write_truncated_table_fails(rail_fix, tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, end=WRITE.edges()[-1] - 3 * NS)    # before the last edge
    rc, found, err = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "the run ends" in err and found == {}


# --- lowv ----------------------------------------------------------------------------------------

LOWV = stimulus.BENCHES["lowv"]
LOWV_SAE = 1.5


def _write_lowv(folder, settle=None, splits=None, levels=None, stuck=(), sae_missing=(), skip_file=None,
                end=None):
    """Both transients of lowv: pattern 0 (checkerboard: row 15 reads 0x5555, row 0's column 15
    reads 1) and pattern 1 (every preload inverted). Keys are (pattern, read index, bit).
    settle: Q's 50% crossing after SAE in ns (default 0.4); splits in V (default 0.100 on the bits
    read; 0.002 on the other columns of the row 0 read, which hold no real cell); levels: Q's final
    voltage. The Q bits that the row 0 read does not count are left at VDD/2 (their sense
    amplifiers resolve nothing). stuck: bits that do not move; sae_missing: (pattern, index)."""
    settle, splits, levels = settle or {}, splits or {}, levels or {}
    for pattern in (0, 1):
        flip = (lambda w: ~w & MASK) if pattern else (lambda w: w)
        masks = {index: mask for index, _, mask in LOWV.reads()}

        def delay(index, c):
            if (pattern, index, c) in stuck:
                return None
            return (LOWV_SAE + settle.get((pattern, index, c), 0.4)) * NS

        def level(index, c, rail):
            if not masks[index] >> c & 1:
                return VDD / 2
            return levels.get((pattern, index, c), rail)

        def split(index, c):
            return splits.get((pattern, index, c), 0.100 if masks[index] >> c & 1 else 0.002)

        waves = {"v(clk)": clock_wave(LOWV),
                 "v(xcrit.sae)": pulses(LOWV, LOWV_SAE, 3.2,
                                        overrides={i: None for p, i in sae_missing if p == pattern})}
        waves |= q_waves(LOWV, flip(LOWV.latch), delay, flip, level)
        waves |= bitline_waves(LOWV, lambda index: LOWV_SAE * NS, split, flip)
        name = f"lowv_{pattern}.txt"
        if name != skip_file:
            build_table(folder / name, "lowv", waves, LOWV.stop(), end=end if pattern else None)


@pytest.mark.parametrize("key, split_min, slow, t_max", [
    ((1, 1, 15), 70.0, (1, 0, 6), 0.75),     # the least split in the inverse's row 0 read
    ((0, 0, 3), 65.0, (0, 1, 15), 0.9),      # in the pattern's row 15 read
], ids=["inverse_row0", "pattern_row15"])
def test_lowv_known_answer(key, split_min, slow, t_max, tmp_path, monkeypatch, capsys):
    """split_min_mv over every bit read in both transients (the uncounted columns of the row 0
    read, at 2 mV, excluded); t_sae_q_max_ns the slowest Q after SAE; the uncounted Q bits left
    mid-rail are not errors."""
    _write_lowv(tmp_path, settle={slow: t_max}, splits={key: split_min / 1e3})
    rc, found, _ = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert set(found) == {"errors", "found_sae_q", "split_min_mv", "t_sae_q_max_ns", "q_before_sae_fall_ns"}
    assert found["errors"] == 0 and found["found_sae_q"] == 1
    assert found["split_min_mv"] == pytest.approx(split_min, abs=1e-3)
    assert found["t_sae_q_max_ns"] == pytest.approx(t_max, abs=T_TOL)
    # SAE is high from 1.5 to 3.2 ns: the slowest Q comes 3.2 - 1.5 - t_max before SAE falls
    assert found["q_before_sae_fall_ns"] == pytest.approx(3.2 - LOWV_SAE - t_max, abs=T_TOL)


def test_lowv_q_after_sae_fall_is_negative(tmp_path, monkeypatch, capsys):
    """A Q edge 0.3 ns after its SAE fell (a latch slower than the self-timed pulse) prints a
    negative q_before_sae_fall_ns."""
    _write_lowv(tmp_path, settle={(0, 0, 4): 3.2 - LOWV_SAE + 0.3})
    rc, found, _ = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["q_before_sae_fall_ns"] == pytest.approx(-0.3, abs=T_TOL)


def test_lowv_split_sign_against_the_data(tmp_path, monkeypatch, capsys):
    _write_lowv(tmp_path, splits={(1, 0, 9): -0.030})
    rc, found, _ = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["split_min_mv"] == pytest.approx(-30.0, abs=1e-3)


@pytest.mark.parametrize("levels, stuck, errors, found_q", [
    ({(1, 0, 2): 0.2}, (), 1, 1),          # inverse, row 15, bit 2 (a 0 there) settles at 0.2 VDD
    ({(0, 1, 15): 0.85}, (), 1, 1),        # pattern, row 0, bit 15 (a 1) settles at 0.85 VDD
    ({}, {(1, 1, 15)}, 1, 0),              # inverse, row 0, bit 15 never moves
    ({(0, 0, 2): 0.95, (1, 0, 2): 0.05}, (), 0, 1),   # within 10% of the rail: right
], ids=["inverse_mid_rail", "row0_mid_rail", "row0_stuck", "inside_rail"])
def test_lowv_errors(levels, stuck, errors, found_q, tmp_path, monkeypatch, capsys):
    _write_lowv(tmp_path, levels={k: v * VDD for k, v in levels.items()}, stuck=stuck)
    rc, found, _ = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["errors"] == errors and found["found_sae_q"] == found_q
    assert ("t_sae_q_max_ns" in found) == bool(found_q)


def test_lowv_sae_missing(tmp_path, monkeypatch, capsys):
    _write_lowv(tmp_path, sae_missing={(1, 1)})
    rc, found, _ = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_sae_q"] == 0 and "t_sae_q_max_ns" not in found


def test_lowv_sae_missing_leaves_split_unprinted(tmp_path, monkeypatch, capsys):
    _write_lowv(tmp_path, sae_missing={(1, 1)})
    rc, found, _ = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["found_sae_q"] == 0
    assert "split_min_mv" not in found


def test_lowv_no_sae_at_all(tmp_path, monkeypatch, capsys):
    _write_lowv(tmp_path, sae_missing={(0, 0), (0, 1), (1, 0), (1, 1)})
    rc, found, _ = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_sae_q"] == 0
    assert "split_min_mv" not in found and "t_sae_q_max_ns" not in found


def test_lowv_missing_second_transient_fails(tmp_path, monkeypatch, capsys):
    _write_lowv(tmp_path, skip_file="lowv_1.txt")
    rc, found, err = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "lowv_1.txt" in err and found == {}


def test_lowv_truncated_second_transient_fails(tmp_path, monkeypatch, capsys):
    _write_lowv(tmp_path, end=stimulus.BENCHES["lowv"].edges()[-1] - 2 * NS)   # before the last edge
    rc, found, err = run("lowv", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "lowv_1.txt: the run ends" in err and found == {}


# --- rw ------------------------------------------------------------------------------------------

RW = stimulus.BENCHES["rw"]


def _write_rw(folder, extra=(), q_level=None, done=None, drop=()):
    """The March sequence: each cycle's addressed wordline pulses to VDD (0.8 to 2.8 ns after the
    measured CLK edge); extra: [(row, cycle, rise ns, fall ns, level V)] more wordline pulses;
    Q moves 2 ns after the edge of each read; q_level: {(read index, bit): final voltage}."""
    q_level = q_level or {}
    edges = measured_edges(RW)
    events = {row: [] for row in range(stimulus.WORDS)}
    for k, op in enumerate(RW.ops):
        events[op.addr].append((edges[k] + 0.8 * NS, edges[k] + 2.8 * NS, VDD))
    for row, k, rise, fall, level in extra:
        events[row].append((edges[k] + rise * NS, edges[k] + fall * NS, level))
    waves = {"v(clk)": clock_wave(RW), "v(go)": pulses(RW, 0.3, 3.0), "v(done)": pulses(RW, 2.6, 3.4, overrides=done)}
    for row, pulses_ in events.items():
        w = Wave(0.0)
        for rise, fall, level in sorted(pulses_):
            w.to(rise, level).to(fall, 0.0)
        waves[f"v(xmac.wl{row})"] = w
    waves |= q_waves(RW, RW.latch, lambda index, c: 2.0 * NS,
                     level_of=lambda index, c, rail: q_level.get((index, c), rail))
    build_table(folder / "rw.txt", "rw", waves, RW.stop(), drop)


def test_rw_clean(tmp_path, monkeypatch, capsys):
    """Only addressed wordlines rise: the highest unaddressed one is 0 (an addressed one at VDD is
    not counted)."""
    _write_rw(tmp_path)
    rc, found, _ = run("rw", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found == {"overruns": 0, "errors": 0, "wl_unselected_max_mv": 0.0}


@pytest.mark.parametrize("extra, want_mv", [
    ([(9, 6, 1.0, 2.0, 0.30)], 300.0),                       # row 9 in cycle 6 (R5)
    ([(9, 6, 1.0, 2.0, 0.30), (2, 10, 1.2, 1.9, 0.41)], 410.0),
    ([(0, 2, 0.5, 1.5, 0.45)], 450.0),                       # row 0 (addressed in 0, 1, 11) in cycle 2
    ([(5, 3, 3.0, 4.0, 0.9)], 0.0),                          # a second pulse on the addressed row 5
], ids=["one", "the_higher", "addressed_elsewhere", "addressed_here"])
def test_rw_unselected_wordline(extra, want_mv, tmp_path, monkeypatch, capsys):
    _write_rw(tmp_path, extra)
    rc, found, _ = run("rw", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["wl_unselected_max_mv"] == pytest.approx(want_mv, abs=1e-3)
    assert found["errors"] == 0


def test_rw_wordline_left_high_into_the_next_cycle(tmp_path, monkeypatch, capsys):
    """Row 10 (addressed in cycle 5, W10) held at VDD until 1 ns into cycle 6 (R15): counted."""
    edges = measured_edges(RW)
    _write_rw(tmp_path)
    path = tmp_path / "rw.txt"
    table = measure.read_table(path)
    t, wl = table["time"], table["v(xmac.wl10)"]
    hold = (t > edges[5] + 2.75 * NS) & (t < edges[6] + 1.0 * NS)
    wl[hold] = VDD
    names = deck_columns("rw", "rw.txt")
    write_table(path, names, table)
    rc, found, _ = run("rw", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["wl_unselected_max_mv"] == pytest.approx(VDD * 1e3, abs=1e-3)


@pytest.mark.parametrize("q_level, errors", [
    ({(2, 0): 0.0}, 1),                     # read of word 5 (0x96E1): bit 0 is 1, reads 0
    ({(2, 0): 0.5 * VDD, (9, 15): 0.5 * VDD}, 2),
], ids=["one", "two"])
def test_rw_errors(q_level, errors, tmp_path, monkeypatch, capsys):
    _write_rw(tmp_path, q_level=q_level)
    rc, found, _ = run("rw", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["errors"] == errors and found["overruns"] == 0


def test_rw_overrun(tmp_path, monkeypatch, capsys):
    _write_rw(tmp_path, done={3: (2.6, 10.1)})
    rc, found, _ = run("rw", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["overruns"] == 1 and found["errors"] == 1


def test_rw_missing_wordline_fails(tmp_path, monkeypatch, capsys):
    _write_rw(tmp_path, drop={"v(xmac.wl7)"})
    rc, found, err = run("rw", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no column v(xmac.wl7)" in err


# --- standby and power ---------------------------------------------------------------------------

def _write_supply(folder, bench_name, current, vdd=VDD, end=None, drop=()):
    """A supply bench's table: i(vddm) from current (a Wave or a number, in A, ngspice's sign:
    negative while VDDM delivers)."""
    bench = stimulus.BENCHES[bench_name]
    waves = {"v(clk)": clock_wave(bench), "v(go)": pulses(bench, 0.3, 3.0), "v(done)": pulses(bench, 2.6, 3.4),
             "i(vddm)": current}
    build_table(folder / f"{bench_name}.txt", bench_name, waves, bench.stop(), drop, end)


def _per_cycle(bench, amps, after=None):
    """A current amps[k] through cycle k (source edges; 1 ps steps at the edges), then after."""
    edges = bench.edges()
    w = Wave(amps[0])
    for k in range(1, len(amps)):
        w.to(edges[k], amps[k], PS)
    if after is not None:
        w.to(edges[len(amps)], after, PS)
    return w


def _square_current(bench, amps, on, off):
    """amps from on to off ns after each source edge (100 ps edges), 0 otherwise."""
    w = Wave(0.0)
    for e in bench.edges():
        w.to(e + on * NS, amps).to(e + off * NS, 0.0)
    return w


STANDBY = stimulus.BENCHES["standby"]
POWER = stimulus.BENCHES["power"]


# The standby bench's tests (a supply source a block, VSSA's drift, the standby levels) are in
# tests/test_standby.py, with the bench's own table.


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_power_constant(vdd, tmp_path, monkeypatch, capsys):
    """0.3 mA throughout cycles 2 to 5 (warm-up cycles and the tail at 5 mA, not counted):
    0.3 mA and 0.3 mA * VDD * 10 ns per cycle (3.6 pJ at 1.2 V)."""
    _write_supply(tmp_path, "power", _per_cycle(POWER, [-5e-3, -5e-3, -0.3e-3, -0.3e-3, -0.3e-3, -0.3e-3], -5e-3))
    rc, found, _ = run("power", tmp_path, monkeypatch, capsys, vdd=vdd)
    assert rc == 0
    assert found["i_avg_ma"] == pytest.approx(0.3, rel=1e-3)
    assert found["energy_pj"] == pytest.approx(0.3e-3 * vdd * 10e-9 * 1e12, rel=1e-3)


def test_power_window_is_cycles_2_to_5(tmp_path, monkeypatch, capsys):
    """0.2, 0.4, 0.6, 0.8 mA in cycles 2 to 5: 0.5 mA; cycles 1 and 6 would pull it off."""
    amps = [-9e-3, -2e-3, -0.2e-3, -0.4e-3, -0.6e-3, -0.8e-3]
    _write_supply(tmp_path, "power", _per_cycle(POWER, amps, -3e-3))
    rc, found, _ = run("power", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["i_avg_ma"] == pytest.approx(0.5, rel=1e-3)
    assert found["energy_pj"] == pytest.approx(6.0, rel=1e-3)
    # cycles 2 and 4 are writes (0.2 and 0.6 mA), 3 and 5 reads (0.4 and 0.8 mA), at 1.2 V and 10 ns
    assert found["energy_write_pj"] == pytest.approx(4.8, rel=1e-3)
    assert found["energy_read_pj"] == pytest.approx(7.2, rel=1e-3)


def test_power_write_and_read_not_swapped(tmp_path, monkeypatch, capsys):
    """The other order: writes draw more (0.9 and 0.7 mA) than reads (0.1 and 0.3 mA)."""
    amps = [-9e-3, -2e-3, -0.9e-3, -0.1e-3, -0.7e-3, -0.3e-3]
    _write_supply(tmp_path, "power", _per_cycle(POWER, amps, -3e-3))
    rc, found, _ = run("power", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["energy_write_pj"] == pytest.approx(9.6, rel=1e-3)
    assert found["energy_read_pj"] == pytest.approx(2.4, rel=1e-3)
    assert found["energy_pj"] == pytest.approx(6.0, rel=1e-3)


def test_power_square_wave(tmp_path, monkeypatch, capsys):
    """-0.8 mA for 5 ns of each cycle: 0.4 mA, 4.8 pJ a cycle at 1.2 V."""
    _write_supply(tmp_path, "power", _square_current(POWER, -0.8e-3, 0.5, 5.5))
    rc, found, _ = run("power", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found == pytest.approx({"i_avg_ma": 0.4, "energy_pj": 4.8, "energy_write_pj": 4.8,
                                   "energy_read_pj": 4.8}, rel=1e-5)


def test_power_truncated_fails(tmp_path, monkeypatch, capsys):
    _write_supply(tmp_path, "power", -0.3e-3, end=stimulus.BENCHES["power"].edges()[-1] - 3 * NS)
    rc, found, err = run("power", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "the run ends" in err and found == {}


def test_power_missing_current_fails(tmp_path, monkeypatch, capsys):
    _write_supply(tmp_path, "power", -0.3e-3, drop={"i(vddm)"})
    rc, found, err = run("power", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "no column i(vddm)" in err and found == {}


def test_rw_truncated_table_fails(tmp_path, monkeypatch, capsys):
    _write_rw(tmp_path)
    path = tmp_path / "rw.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")    # ends near 113 ns of 169
    rc, found, err = run("rw", tmp_path, monkeypatch, capsys)
    assert rc == 1 and "the run ends" in err and found == {}


TABLES = {"snm": ["snm_a.txt", "snm_b.txt"], "read": ["read.txt", "read_nodes.txt"], "core": ["core.txt"],
          "write": ["write.txt", "write_nodes.txt"],
          "lowv": ["lowv_0.txt", "lowv_1.txt"], "rw": ["rw.txt"], "standby": ["standby.txt"],
          "power": ["power.txt"], "retention": ["retention.txt"], "hold": ["hold.txt"], "wrep": ["wrep.txt"],
          "wrrd": ["wrrd.txt"]}


@pytest.mark.parametrize("bench_name", sorted(TABLES))
def test_every_bench_fails_on_header_only_tables(bench_name, tmp_path, monkeypatch, capsys):
    """The deck's tables hold their header and no rows (a run that stopped at once)."""
    for file in TABLES[bench_name]:
        (tmp_path / file).write_text(" ".join(deck_columns(bench_name, file)) + "\n")
    rc, found, err = run(bench_name, tmp_path, monkeypatch, capsys)
    assert rc == 1 and "too short" in err and found == {}


def test_tables_named_here_are_the_decks():
    """Every table measure.py reads is one its deck writes (deck_columns raises otherwise)."""
    assert set(TABLES) == set(measure.BENCHES)
    for bench_name, files in TABLES.items():
        for file in files:
            assert deck_columns(bench_name, file)[1:]


# --- a node inside the drawn core, found under its extracted name ------------------------------

def test_column_finds_a_core_node_by_its_extracted_name():
    """signoff simulates islant_core's flat extraction: the deck saves v(xmac.xcore.xarr.xr0.xc0.q)
    and the table has v(xmac.xcore.xarr_xr0_xc0_q). Both spellings find it; nodes outside the core
    keep their names; a node in neither form fails."""
    a, b = np.array([1.0]), np.array([2.0])
    table = {"v(xmac.xcore.xarr_xr0_xc0_q)": a, "v(xcore.xarr_xr15_xc3_qb)": b, "v(xmac.sae)": b}
    assert measure.column(table, "v(xmac.xcore.xarr.xr0.xc0.q)") is a
    assert measure.column(table, "v(xmac.xcore.xarr_xr0_xc0_q)") is a
    assert measure.column(table, "v(xcore.xarr.xr15.xc3.qb)") is b
    assert measure.extracted_name("v(xmac.sae)") is None and measure.extracted_name("v(xmac.xcore.rbl)") is None
    for missing in ("v(xmac.xcore.xarr.xr0.xc0.qb)", "v(xmac.xper.xrl.trip)", "v(xmac.xcore.xarr.xr0.xc1.q)"):
        with pytest.raises(measure.MeasureError):
            measure.column(table, missing)


# --- storage nodes of the critical row and column (read and write) --------------------------------

def _node(row, col, side):
    return f"v(xcrit.xcore.xarr_xr{row}_xc{col}_{side})"


def _pulse(side, top, at):
    """A node at its rail (Q low, QB high) that goes to top at at and back 0.3 ns later."""
    rail = VDD if side == "qb" else 0.0
    return Wave(rail).to(at, top).to(at + 0.3 * NS, rail)


@pytest.mark.parametrize("bench_name", ["read", "write"])
@pytest.mark.parametrize("high_at, low_at", [
    ((15, 15, "q"), (3, 15, "qb")),          # the far cell highest, a column neighbour lowest
    ((15, 4, "qb"), (15, 15, "qb")),         # a row neighbour highest, the far cell lowest
], ids=["far_high", "far_low"])
def test_storage_nodes_known_answer(bench_name, high_at, low_at, tmp_path, capsys):
    """One node pulses to 1.635 V and another to -0.35 V; the far cell's own extremes are printed
    apart, so a node taken from the wrong cell or a swapped sign is caught."""
    t = np.linspace(0.0, 10 * NS, 1001)
    extra = {_node(*high_at): _pulse(high_at[2], 1.635, 3 * NS), _node(*low_at): _pulse(low_at[2], -0.35, 6 * NS)}
    _write_nodes(tmp_path, bench_name, {}, t, extra)
    measure.storage_nodes(tmp_path, NODE_TABLES[bench_name])
    found = {m.group(1): float(m.group(2)) for m in map(LINE.match, capsys.readouterr().out.splitlines())}
    assert found["nodes_cells"] == 31
    assert found["node_max_v"] == pytest.approx(1.635, abs=1e-6)
    assert found["node_min_v"] == pytest.approx(-0.35, abs=1e-6)
    assert found["far_node_max_v"] == pytest.approx(1.635 if high_at[:2] == (15, 15) else VDD, abs=1e-6)
    assert found["far_node_min_v"] == pytest.approx(-0.35 if low_at[:2] == (15, 15) else 0.0, abs=1e-6)


def test_write_prints_the_storage_nodes(tmp_path, monkeypatch, capsys):
    """Through measure.main: the write bench's run prints the node figures beside its own."""
    _write_write(tmp_path)
    table = measure.read_table(tmp_path / "write_nodes.txt")
    _write_nodes(tmp_path, "write", {}, table["time"], {_node(0, 15, "q"): _pulse("q", -0.2, 20 * NS)})
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0 and found["errors"] == 0
    assert found["node_min_v"] == pytest.approx(-0.2, abs=1e-6) and found["node_max_v"] == pytest.approx(VDD)
    assert found["far_node_min_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bench_name", ["read", "write"])
def test_storage_nodes_missing_node_fails(bench_name, tmp_path):
    _write_nodes(tmp_path, bench_name, {}, np.linspace(0.0, 10 * NS, 101), drop={_node(15, 7, "qb")})
    with pytest.raises(MeasureError, match=re.escape("no column v(xcrit.xcore.xarr_xr15_xc7_qb)")):
        measure.storage_nodes(tmp_path, NODE_TABLES[bench_name])


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_storage_nodes_bad_table_fails(damage, tmp_path, monkeypatch, capsys):
    _write_write(tmp_path)
    path = tmp_path / "write_nodes.txt"
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    rc, _, err = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 1 and ("no such table" in err if damage == "missing" else "not a number" in err)


# --- R5 at a write's end and the read cycles' DONE fall (write bench) ---------------------------------

@pytest.mark.parametrize("lags, lead", [((0.1, 0.25), 0.1), ((0.25, 0.1), 0.1), ((-0.05, 0.2), -0.05)])
def test_write_ends_least_lead_in_both_orders(lags, lead, tmp_path, monkeypatch, capsys):
    """wl_before_rwl_fall_ns is RWL_FAR's 50% fall after the far wordline's, the least of the full
    writes; negative when RWL_FAR falls first (R5 broken)."""
    _write_write(tmp_path, rwl_lags=lags)
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_ends"] == 1
    assert found["wl_before_rwl_fall_ns"] == pytest.approx(lead, abs=T_TOL)


def test_write_ends_wordline_level_at_pre_n_fall(tmp_path, monkeypatch, capsys):
    """PRE_N falling 0.02 ns after the wordline's 50% point, inside its 0.1 ns ramp, finds the
    wordline at 30% of VDD; falling 0.3 ns after it, at 0."""
    _write_write(tmp_path, pre_n_after=(0.3, 0.02))
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["wl_at_pre_n_fall_mv"] == pytest.approx(0.3 * VDD * 1e3, abs=15)


def test_write_ends_without_rwl_fall_are_not_found(tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, rwl_lags=(0.1, 7.5))   # past the next edge
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert found["found_ends"] == 0
    assert "wl_before_rwl_fall_ns" not in found


def test_write_ends_missing_column_fails(tmp_path, monkeypatch, capsys):
    _write_write(tmp_path, drop=("v(xcrit.rwl)",))
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc != 0


def test_write_read_cycles_done_fall(tmp_path, monkeypatch, capsys):
    """The reads' DONE falls 3.4 ns after their edges in the default table: the slower read's."""
    _write_write(tmp_path, done={1: (2.6, 3.9)})
    rc, found, _ = run("write", tmp_path, monkeypatch, capsys)
    assert rc == 0
    assert found["found_done_fall_read"] == 1
    assert found["t_clk_done_fall_read_ns"] == pytest.approx(3.9, abs=T_TOL)
