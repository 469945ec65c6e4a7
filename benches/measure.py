"""Measurements of the Islant benches, from the waveforms that each deck writes with wrdata.

Product code: each bench's `post` runs `python benches/measure.py BENCH`, which reads the deck's
tables in $SIGNOFF_DIR and prints its figures as `name = number`. A missing or garbled table raises
MeasureError and exits non-zero (a check that can't run fails). An edge that the circuit never made
prints its found flag as 0 and leaves the figures that rest on it unprinted, so the row is missed.

Conventions: times in seconds inside, printed in ns; voltages in volts, printed in mV where the name
says _mv. A bit is read as 1 or 0 only within 10% of VDD of its rail (R10); anything between is
neither, and counts as an error.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stimulus  # noqa: E402  (the benches' cycles, shared with the decks' generator)

RAIL_FRACTION = 0.10


class MeasureError(Exception):
    """The input can't be measured: a missing file, a garbled line, an empty or short table."""


# --- reading ---------------------------------------------------------------------------------

def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: {name: array}, time under 'time'
    (or the sweep's name). Every line must hold one number for each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table (the deck did not write it)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too short to be a table")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated names in the header: {names}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(words)[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column ({names[0]}) does not rise")
    return {name: data[:, i] for i, name in enumerate(names)}


CORE_INSTANCE = "xcore"   # islant_core's instance in islant_macro and in the core's own benches


def extracted_name(name):
    """The column that signoff writes for a node inside the drawn core: it simulates the core's flat
    extraction, where the schematic's v(xmac.xcore.xarr.xr0.xc0.q) is v(xmac.xcore.xarr_xr0_xc0_q)
    (signoff help drawn: x1/n becomes x1_n). None for a node that is not inside islant_core."""
    if not (name.startswith("v(") and name.endswith(")")):
        return None
    parts = name[2:-1].split(".")
    if CORE_INSTANCE not in parts[:-1]:
        return None
    i = parts.index(CORE_INSTANCE)
    if len(parts) - i < 3:
        return None
    return "v(" + ".".join(parts[:i + 1]) + "." + "_".join(parts[i + 1:]) + ")"


def column(table, name):
    """A column by the name a deck saves it under; a node inside the drawn core is also found by its
    name in the extraction (extracted_name), since the same deck runs on either view."""
    key = name.lower()
    if key in table:
        return table[key]
    flat = extracted_name(key)
    if flat is not None and flat in table:
        return table[flat]
    raise MeasureError(f"the table has no column {name}; it has {', '.join(table)}")


# --- waveform primitives -----------------------------------------------------------------------

def crossing(t, v, level, edge, start, stop):
    """The first time in [start, stop] where v crosses level going up (edge 'rise') or down ('fall'),
    by linear interpolation; None if it never does there."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds {len(inside)} points")
    for i in inside[:-1]:
        a, b = v[i] - level, v[i + 1] - level
        if (edge == "rise" and a < 0 <= b) or (edge == "fall" and a > 0 >= b):
            return t[i] + (t[i + 1] - t[i]) * a / (a - b)
    return None


def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def bit(voltage, vdd):
    """1 or 0 within RAIL_FRACTION of VDD of a rail, else None (neither: an error when read)."""
    if voltage >= (1 - RAIL_FRACTION) * vdd:
        return 1
    if voltage <= RAIL_FRACTION * vdd:
        return 0
    return None


def time_above(t, a, b, level, start, stop):
    """How long a and b are both above level within [start, stop] (the overlap of two pulses)."""
    grid = np.linspace(start, stop, 20001)
    both = (np.interp(grid, t, a) > level) & (np.interp(grid, t, b) > level)
    return float(np.count_nonzero(both) * (grid[1] - grid[0]))


def average(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal on the simulator's own points."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def snm_lobes(x_a, y_a, x_b, y_b):
    """The two lobes' noise margins of a butterfly (Seevinck's largest square): curve A is
    y = f(x) of one half-cell, curve B is x = g(y) of the other, both given as points (x, y).
    Rotating by 45 degrees makes each curve a function of u = (x - y)/sqrt 2; the largest square
    in a lobe has as its diagonal the widest gap between the curves there, so its side is that gap
    over sqrt 2. Returns (lobe where A lies above B, the other lobe), in volts; a lobe that does not
    exist (a monostable cell) is 0."""
    root2 = math.sqrt(2)
    curves = []
    for x, y in ((x_a, y_a), (x_b, y_b)):
        u, w = (np.asarray(x) - np.asarray(y)) / root2, (np.asarray(x) + np.asarray(y)) / root2
        order = np.argsort(u)
        curves.append((u[order], w[order]))
    (ua, wa), (ub, wb) = curves
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MeasureError("the two transfer curves do not overlap")
    u = np.linspace(low, high, 4001)
    gap = np.interp(u, ua, wa) - np.interp(u, ub, wb)
    return max(gap.max(), 0.0) / root2, max(-gap.min(), 0.0) / root2


# --- printing ----------------------------------------------------------------------------------

def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


# --- benches -----------------------------------------------------------------------------------

def snm(folder, vdd):
    """Read SNM: the butterfly of two half-cells with the wordline high and both bitlines at VDD."""
    a, b = read_table(folder / "snm_a.txt"), read_table(folder / "snm_b.txt")
    x_a, y_a = column(a, "v-sweep"), column(a, "v(xa.q)")
    y_b, x_b = column(b, "v-sweep"), column(b, "v(xb.qb)")
    for sweep in (x_a, y_b):
        if sweep[0] > 0.01 * vdd or sweep[-1] < 0.99 * vdd:
            raise MeasureError(f"the sweep runs {sweep[0]:.3g} to {sweep[-1]:.3g} V, not 0 to VDD ({vdd:g} V)")
    lobe_1, lobe_2 = snm_lobes(x_a, y_a, x_b, y_b)
    say("snm_lobe1_mv", lobe_1 * 1e3)
    say("snm_lobe2_mv", lobe_2 * 1e3)
    say("read_snm_mv", min(lobe_1, lobe_2) * 1e3)


def _bench(name, folder, files):
    bench = stimulus.BENCHES[name]
    tables = [read_table(folder / f) for f in files]
    for table, file in zip(tables, files):
        t = column(table, "time")
        if t[-1] < bench.stop() - stimulus.EDGE:
            raise MeasureError(f"{file}: the run ends at {t[-1]:.4g} s, before {bench.stop():.4g} s")
    return bench, tables


def _clock_edges(bench, t, clk, vdd):
    """The 50% rising CLK edges at the controller's pin, one near each cycle's source edge."""
    found = []
    for edge in bench.edges():
        crossed = crossing(t, clk, vdd / 2, "rise", edge - 0.5e-9, edge + 1e-9)
        if crossed is None:
            raise MeasureError(f"no rising CLK edge near {edge:.4g} s: the clock buffer did not switch")
        found.append(crossed)
    return found


def _sampled_errors(t, table, edges, reads, vdd, invert=False, q="q"):
    """Bits wrong at the CLK edge after each read (right only within 10% of the rail, R10); q names
    the outputs (v(q0) ...)."""
    wrong = 0
    for index, word, mask in reads:
        if invert:
            word = ~word & stimulus.MASK
        for c in range(stimulus.BITS):
            if mask >> c & 1:
                got = bit(value_at(t, column(table, f"v({q}{c})"), edges[index + 1]), vdd)
                wrong += got != (word >> c & 1)
    return wrong


def _read_edges(t, table, start, stop, word, before, vdd, mask=stimulus.MASK):
    """{bit: 50% crossing time} of the Q bits that must move from before to word in [start, stop];
    None for a bit that never moved."""
    found = {}
    for c in range(stimulus.BITS):
        if mask >> c & 1 and (word ^ before) >> c & 1:
            edge = "rise" if word >> c & 1 else "fall"
            found[c] = crossing(t, column(table, f"v(q{c})"), vdd / 2, edge, start, stop)
    return found


def _split(t, table, when, word, columns, prefix="xcrit"):
    """{column: bitline split at time when, in volts, positive in the direction of the data}:
    a 1 leaves BL high. prefix is the instance whose bitlines these are ("" for nets at the deck's
    top)."""
    found, dot = {}, f"{prefix}." if prefix else ""
    for c in columns:
        bl = value_at(t, column(table, f"v({dot}bl{c})"), when)
        blb = value_at(t, column(table, f"v({dot}blb{c})"), when)
        found[c] = (bl - blb) if word >> c & 1 else (blb - bl)
    return found


def read(folder, vdd):
    """The bench's one cycle is the measured read: row 15 preloaded with X, the Q latches with ~X.
    Access and its segments (CLK to GO, GO to WL15, WL15 to SAE, SAE to the slowest Q), the split at
    SAE on column 15, the untracked delay (TRIP to SAE) and share (R11) and SAE's 10-90% rise; a
    found flag for each edge,
    and the figures that rest on an edge only when it was found."""
    bench, (table,) = _bench("read", folder, ["read.txt"])
    t = column(table, "time")
    edges = _clock_edges(bench, t, column(table, "v(clk)"), vdd)
    reads = bench.reads()
    say("errors", _sampled_errors(t, table, edges, reads, vdd))
    index, word, _ = reads[-1]
    start, stop = edges[index], edges[index + 1]
    go = crossing(t, column(table, "v(go)"), vdd / 2, "rise", start, stop)
    wl = crossing(t, column(table, "v(xcrit.wl15)"), vdd / 2, "rise", start, stop)
    trip = crossing(t, column(table, "v(xcrit.xper.xrl.trip)"), vdd / 2, "rise", start, stop)
    sae_v = column(table, "v(xcrit.sae)")
    sae = crossing(t, sae_v, vdd / 2, "rise", start, stop)
    sae_10 = crossing(t, sae_v, 0.1 * vdd, "rise", start, stop)
    sae_90 = None if sae_10 is None else crossing(t, sae_v, 0.9 * vdd, "rise", sae_10, stop)
    q = _read_edges(t, table, start, stop, word, bench.latch, vdd)
    found_q = all(time is not None for time in q.values())
    found = {"go": go, "wl": wl, "trip": trip, "sae": sae, "sae_rise": sae_90}
    for name, edge in found.items():
        say(f"found_{name}", int(edge is not None))
    say("found_q", int(found_q))
    if go is not None:
        say("t_clk_go_ns", (go - start) * 1e9)
    if go is not None and wl is not None:
        say("t_go_wl_ns", (wl - go) * 1e9)
    if found_q:
        rises = [time - start for c, time in q.items() if word >> c & 1]
        falls = [time - start for c, time in q.items() if not word >> c & 1]
        say("t_q_rise_ns", max(rises) * 1e9)
        say("t_q_fall_ns", max(falls) * 1e9)
        say("t_access_ns", max(rises + falls) * 1e9)
    if sae_90 is not None:
        say("t_sae_rise_ns", (sae_90 - sae_10) * 1e9)
    if sae is not None:
        critical = stimulus.BITS - 1
        say("split_mv", _split(t, table, sae, word, [critical])[critical] * 1e3)
        if wl is not None:
            say("t_wl_sae_ns", (sae - wl) * 1e9)
        if found_q:
            say("t_sae_q_ns", max(time - sae for time in q.values()) * 1e9)
        if trip is not None:
            say("t_trip_sae_ns", (sae - trip) * 1e9)
            # the side that the data discharges: BLB for a 1 (a 1 leaves BL high)
            falling = column(table, f"v(xcrit.{'blb' if word >> critical & 1 else 'bl'}{critical})")
            say("untracked_mv", (value_at(t, falling, trip) - value_at(t, falling, sae)) * 1e3)
    storage_nodes(folder, "read_nodes.txt")


# Row 15 and column 15 of the critical deck generated from the extraction: every cell real, its
# storage nodes flat (xcrit.xcore.xarr_xr<row>_xc<column>_q and _qb). The kit rates sg13_lv devices
# to 1.6 V on every terminal pair, so a node above VDD or below ground is watched in reads and writes.
CRITICAL_CELLS = [(15, c) for c in range(stimulus.BITS)] + [(r, 15) for r in range(stimulus.WORDS - 1)]


def storage_nodes(folder, file):
    """The highest and lowest voltage over the run of every storage node of the critical row and
    column (table `file`), over all of them and at the far cell (row 15, column 15). A node missing
    from the table fails."""
    table = read_table(folder / file)
    highs, lows = {}, {}
    for row, col in CRITICAL_CELLS:
        for side in ("q", "qb"):
            v = column(table, f"v(xcrit.xcore.xarr_xr{row}_xc{col}_{side})")
            highs[row, col, side], lows[row, col, side] = float(np.max(v)), float(np.min(v))
    say("nodes_cells", len(CRITICAL_CELLS))
    say("node_max_v", max(highs.values()))
    say("node_min_v", min(lows.values()))
    say("far_node_max_v", max(highs[15, 15, "q"], highs[15, 15, "qb"]))
    say("far_node_min_v", min(lows[15, 15, "q"], lows[15, 15, "qb"]))


# The core bench's two circuits: (figure prefix, instance prefix of SAE and the bitlines, Q's name):
# the drawn core with its periphery at the deck's top, and the critical deck xcrit beside it.
CORE_COPIES = (("", "", "q"), ("crit_", "xcrit", "qc"))


def core(folder, vdd):
    """The core bench (R14): one read of X from row 15, on the drawn core with its periphery (nets
    at the deck's top) and on the critical deck (xcrit) beside it, from the same sources. For each:
    errors (Q at the next CLK edge), the split of the critical column (15) at its own SAE crossing
    VDD/2, positive in the data's direction, and the least split over the 16 columns; a found flag
    for each SAE. Then split_vs_crit_pct = 100 |split - crit_split| / crit_split, only when both SAE
    edges were found and the critical deck's split is positive (in the data's direction)."""
    bench, (table,) = _bench("core", folder, ["core.txt"])
    t = column(table, "time")
    edges = _clock_edges(bench, t, column(table, "v(clk)"), vdd)
    reads = bench.reads()
    index, word, _ = reads[-1]
    start, stop = edges[index], edges[index + 1]
    critical, splits = stimulus.BITS - 1, {}
    for name, prefix, q in CORE_COPIES:
        say(f"{name}errors", _sampled_errors(t, table, edges, reads, vdd, q=q))
        sae = crossing(t, column(table, f"v({prefix + '.' if prefix else ''}sae)"), vdd / 2, "rise", start, stop)
        say(f"found_{name}sae", int(sae is not None))
        if sae is None:
            continue
        every = _split(t, table, sae, word, range(stimulus.BITS), prefix=prefix)
        splits[name] = every[critical]
        say(f"{name}split_mv", every[critical] * 1e3)
        say(f"{name}split_min_mv", min(every.values()) * 1e3)
    if len(splits) == len(CORE_COPIES) and splits["crit_"] > 0:
        say("split_vs_crit_pct", 100 * abs(splits[""] - splits["crit_"]) / splits["crit_"])


def _overruns(t, table, edges, vdd):
    """Cycles whose GO is still high, or whose DONE has not fallen, at the next CLK edge: the
    self-timed cycle did not end within its period."""
    late = 0
    for k in range(len(edges) - 1):
        go, done = value_at(t, column(table, "v(go)"), edges[k + 1]), value_at(t, column(table, "v(done)"), edges[k + 1])
        late += go > vdd / 2 or done > vdd / 2
    return late


# The far cell's (row 15, column 15) storage nodes in the write bench's critical deck, the one
# generated from the extraction (benches/islant_crit_ext.sp), whose core's nets are flat.
FAR_Q, FAR_QB = "v(xcrit.xcore.xarr_xr15_xc15_q)", "v(xcrit.xcore.xarr_xr15_xc15_qb)"


def write(folder, vdd):
    """Writes of X and of ~X into row 15 at 10 ns, each read back; Q must not move in a write (R3).
    At the far cell (row 15, column 15): the flip time, from its wordline's 50% rise to the cell's
    Q and QB crossing, and the window where its wordline and WEN are both above VDD/2 (R5)."""
    bench, (table, replica) = _bench("write", folder, ["write.txt", "write_replica.txt"])
    t = column(table, "time")
    edges = _clock_edges(bench, t, column(table, "v(clk)"), vdd)
    readback = _sampled_errors(t, table, edges, bench.reads(), vdd)
    moved = 0
    # Q must hold through every write, the one cut by reset too (R3)
    cut = [] if bench.cut is None else [bench.cut]
    for index in [index for index, _ in bench.writes()] + cut:
        start, stop = edges[index], edges[index + 1]
        for c in range(stimulus.BITS):
            q = column(table, f"v(q{c})")
            inside = (t >= start) & (t <= stop)
            moved += np.max(np.abs(q[inside] - value_at(t, q, start))) > RAIL_FRACTION * vdd
    late = _overruns(t, table, edges, vdd)
    say("q_changes", moved)
    say("overruns", late)
    say("errors", readback + moved + late)
    wl, wen = column(table, "v(xcrit.wl15)"), column(table, "v(xcrit.xper.wen)")
    node_q, node_qb = column(table, FAR_Q), column(table, FAR_QB)
    flips, windows = [], []
    for index, word in bench.writes():
        start, stop = edges[index], edges[index + 1]
        rise = crossing(t, wl, vdd / 2, "rise", start, stop)
        windows.append(time_above(t, wl, wen, vdd / 2, start, stop))
        if rise is None:
            flips.append(None)
            continue
        # the cell flips where Q - QB changes sign: upwards when a 1 is written into column 15
        diff = node_q - node_qb
        edge = "rise" if word >> (stimulus.BITS - 1) & 1 else "fall"
        cross = crossing(t, diff, 0.0, edge, start, stop)
        flips.append(None if cross is None else cross - rise)
    found = all(flip is not None for flip in flips)
    say("found_flip", int(found))
    say("window_ns", min(windows) * 1e9)
    if found:
        say("flip_ns", max(flips) * 1e9)
        say("window_over_flip", min(w / f for w, f in zip(windows, flips)))
        say("window_over_flip_max", max(w / f for w, f in zip(windows, flips)))
    write_done(bench, t, table, edges, vdd)
    write_replica(bench, replica, edges, vdd)
    write_ends(bench, t, wl, wen, replica, edges, vdd)
    if bench.cut is not None:
        write_reset(bench, t, table, edges, vdd)
    storage_nodes(folder, "write_nodes.txt")


def write_done(bench, t, table, edges, vdd):
    """CLK to DONE's 50% fall in each write that runs to its end, and in each read: the slower of
    each kind, and a found flag for each (DONE rose and fell again before the next edge in every
    such cycle). The two set the least cycle (docs/datasheet.md)."""
    done = column(table, "v(done)")
    for kind, cycles, suffix in (("write", [index for index, _ in bench.writes()], ""),
                                 ("read", [index for index, _, _ in bench.reads()], "_read")):
        falls = []
        for index in cycles:
            start, stop = edges[index], edges[index + 1]
            rise = crossing(t, done, vdd / 2, "rise", start, stop)
            fall = None if rise is None else crossing(t, done, vdd / 2, "fall", rise, stop)
            falls.append(None if fall is None else fall - start)
        found = bool(falls) and all(fall is not None for fall in falls)
        say(f"found_done_fall{suffix}", int(found))
        if found:
            say(f"t_clk_done_fall{suffix}_ns", max(falls) * 1e9)


WRITE_REPLICA_TAPS = ("v(xcrit.wqb1)", "v(xcrit.wqb2)")
WRITE_ENDS = ("v(xcrit.pre_n)", "v(xcrit.rwl)")


def write_ends(bench, t, wl, wen, replica, edges, vdd):
    """R5 in each write that runs to its end (end_order): the far wordline's highest level as PRE_N
    and as WEN fall, and RWL_FAR's least lead over it (wl_before_rwl_fall_ns), with found_ends.
    PRE_N and RWL come from write_replica.txt, taken onto write.txt's time points."""
    t_replica = column(replica, "time")
    pre_n, rwl = (np.interp(t, t_replica, column(replica, name)) for name in WRITE_ENDS)
    found = []
    for index, _ in bench.writes():
        start, stop = edges[index], edges[index + 1]
        rise = crossing(t, wl, vdd / 2, "rise", start, stop)
        found.append(end_order(t, wl, wen, pre_n, rwl, rise, stop, vdd))
    ok = all(None not in ends for ends in found)
    say("found_ends", int(ok))
    if ok:
        say("wl_at_pre_n_fall_mv", max(ends[0] for ends in found) * 1e3)
        say("wl_at_wen_fall_mv", max(ends[1] for ends in found) * 1e3)
        say("wl_before_rwl_fall_ns", min(ends[2] for ends in found) * 1e9)


def write_replica(bench, table, edges, vdd):
    """R22: the write replica's two cells at each write's CLK edge, the cut write's too. A cell is
    in its start state when its tap (QB) is within 10% of VDD of the rail; write_replica_unrestored
    counts the writes that found either cell elsewhere."""
    t = column(table, "time")
    taps = [column(table, name) for name in WRITE_REPLICA_TAPS]
    cut = [] if bench.cut is None else [bench.cut]
    unrestored = 0
    for index in sorted([index for index, _ in bench.writes()] + cut):
        unrestored += any(bit(value_at(t, tap, edges[index]), vdd) != 1 for tap in taps)
    say("write_replica_unrestored", unrestored)


ADDRESS = [f"v(a{b})" for b in range(4)]


def column_cell(row):
    """A cell of column 15 (the critical column) in the write bench's critical deck: (Q, QB)."""
    return f"v(xcrit.xcore.xarr_xr{row}_xc15_q)", f"v(xcrit.xcore.xarr_xr{row}_xc15_qb)"


def write_reset(bench, t, table, edges, vdd):
    """The write cut by reset (R6; benches/stimulus.py, bench write): RST_N's 50% fall at the
    controller's pin in the cut cycle; GO's fall after it; row 15's wordline's 50% fall after it;
    the first 50% crossing of any address bit after it, to the end of the run. found_reset is 1 when
    all were found and the wordline and WEN were above VDD/2 as RST_N fell (reset_mid_write);
    reset_wl_to_a_ns (the address's move after the wordline's fall, positive when no address bit
    moves under an open wordline) rests on it. reset_column_changes counts column 15's cells other
    than row 15's (rows 0 to 14, preloaded by the bench) whose Q - QB changed sign at any time in
    the run, or whose Q ends off the rail of its preload."""
    start, stop = edges[bench.cut], edges[bench.cut + 1]
    fall = crossing(t, column(table, "v(rst_n)"), vdd / 2, "fall", start, stop)
    wl, wen = column(table, "v(xcrit.wl15)"), column(table, "v(xcrit.xper.wen)")
    mid = fall is not None and value_at(t, wl, fall) > vdd / 2 and value_at(t, wen, fall) > vdd / 2
    go_fall = wl_fall = first = None
    if fall is not None:
        go_fall = crossing(t, column(table, "v(go)"), vdd / 2, "fall", fall, stop)
        wl_fall = crossing(t, wl, vdd / 2, "fall", fall, stop)
        moves = []
        for name in ADDRESS:
            a = column(table, name)
            edge = "fall" if value_at(t, a, fall) > vdd / 2 else "rise"
            moves.append(crossing(t, a, vdd / 2, edge, fall, t[-1]))
        moves = [m for m in moves if m is not None]
        first = min(moves) if moves else None
    changed = 0
    for row in range(stimulus.WORDS - 1):
        q_name, qb_name = column_cell(row)
        diff = column(table, q_name) - column(table, qb_name)
        want = bench.column_preload[row]
        flipped = np.any(diff > 0) if want == 0 else np.any(diff < 0)
        changed += bool(flipped) or bit(value_at(t, column(table, q_name), t[-1]), vdd) != want
    found = mid and go_fall is not None and wl_fall is not None and first is not None
    say("found_reset", int(found))
    say("reset_mid_write", int(mid))
    say("reset_column_changes", changed)
    if found:
        say("reset_rst_to_go_ns", (go_fall - fall) * 1e9)
        say("reset_wl_to_a_ns", (first - wl_fall) * 1e9)


# The short deck of the write replica (benches/wrep.sp): two writes into the far cell, 0 then 1, at
# 10 ns from the first CLK edge; 22 ns of run.
WREP_DATA = (0, 1)
WREP_STOP = 22e-9
WREP_Q, WREP_QB = "v(xcore.xarr_xr15_xc15_q)", "v(xcore.xarr_xr15_xc15_qb)"


def end_order(t, wl, wen, pre_n, rwl, rise, end, vdd):
    """R5 at a cycle's end, after the data wordline's 50% rise at rise: the wordline's level as PRE_N
    and as WEN fall through VDD/2, and RWL_FAR's 50% fall after the wordline's (positive when the
    data wordline closes first). Each is None where its edges were not found."""
    if rise is None:
        return None, None, None
    wl_fall = crossing(t, wl, vdd / 2, "fall", rise, end)
    rwl_fall = None if wl_fall is None else crossing(t, rwl, vdd / 2, "fall", rise, end)
    pre_fall = crossing(t, pre_n, vdd / 2, "fall", rise, end)
    wen_fall = crossing(t, wen, vdd / 2, "fall", rise, end)
    return (None if pre_fall is None else value_at(t, wl, pre_fall),
            None if wen_fall is None else value_at(t, wl, wen_fall),
            None if rwl_fall is None else rwl_fall - wl_fall)


def wrep_figures(t, table, vdd, data=WREP_DATA):
    """Each write of the short deck, between its CLK edge (50% rise) and the next (or the run's end):
    the far cell's flip (its wordline's 50% rise to Q and QB crossing), its window (wordline and WEN
    above VDD/2), their ratio, CLK to DONE's 50% fall, and R5's order at the write's end: the
    wordline's level as PRE_N and as WEN fall through VDD/2, and RWL_FAR's 50% fall after the
    wordline's. Returns {name: value} with the worst of the writes and a found flag for each group
    of edges; a figure whose edges were not all found is left out."""
    clk = column(table, "v(clk)")
    edges, start = [], t[0]
    while len(edges) < len(data):
        edge = crossing(t, clk, vdd / 2, "rise", start, t[-1])
        if edge is None:
            raise MeasureError(f"{len(edges)} rising CLK edges, not {len(data)}")
        edges.append(edge)
        start = edge + 1e-9
    bounds = list(zip(edges, edges[1:] + [t[-1]]))
    wl, wen, pre_n, rwl = (column(table, n) for n in ("v(wl15)", "v(wen)", "v(pre_n)", "v(rwl)"))
    done = column(table, "v(done)")
    diff = column(table, WREP_Q) - column(table, WREP_QB)
    flips, windows, done_falls, wl_pre, wl_wen, lead = [], [], [], [], [], []
    for (begin, end), bit_in in zip(bounds, data):
        rise = crossing(t, wl, vdd / 2, "rise", begin, end)
        cross = None if rise is None else crossing(t, diff, 0.0, "rise" if bit_in else "fall", rise, end)
        flips.append(None if cross is None else cross - rise)
        windows.append(time_above(t, wl, wen, vdd / 2, begin, end))
        up = crossing(t, done, vdd / 2, "rise", begin, end)
        down = None if up is None else crossing(t, done, vdd / 2, "fall", up, end)
        done_falls.append(None if down is None else down - begin)
        at_pre, at_wen, ahead = end_order(t, wl, wen, pre_n, rwl, rise, end, vdd)
        wl_pre.append(at_pre)
        wl_wen.append(at_wen)
        lead.append(ahead)
    fig = {"found_flip": int(None not in flips), "found_done_fall": int(None not in done_falls),
           "found_ends": int(None not in wl_pre + wl_wen + lead)}
    fig["window_ns"] = min(windows) * 1e9
    if fig["found_flip"]:
        ratios = [w / f for w, f in zip(windows, flips)]
        fig["flip_ns"] = max(flips) * 1e9
        fig["window_over_flip"] = min(ratios)
        fig["window_over_flip_max"] = max(ratios)
    if fig["found_done_fall"]:
        fig["t_clk_done_fall_ns"] = max(done_falls) * 1e9
    if fig["found_ends"]:
        fig["wl_at_pre_n_fall_mv"] = max(wl_pre) * 1e3
        fig["wl_at_wen_fall_mv"] = max(wl_wen) * 1e3
        fig["wl_before_rwl_fall_ns"] = min(lead) * 1e9
    return fig


def _short_deck(folder, vdd, file, stop, figures):
    """A short deck's one table, run to at least stop, measured by figures(t, table, vdd) and
    printed."""
    table = read_table(folder / file)
    t = column(table, "time")
    if t[-1] < stop - stimulus.EDGE:
        raise MeasureError(f"{file}: the run ends at {t[-1]:.4g} s, before {stop:.4g} s")
    for name, value in figures(t, table, vdd).items():
        say(name, value)


def wrep(folder, vdd):
    """The short deck of the write replica and the far column (wrep_figures)."""
    _short_deck(folder, vdd, "wrep.txt", WREP_STOP, wrep_figures)


# A write and the read of the same word at the next edge (benches/wrrd.sp): row 15 written 1 over its
# 0, read at the edge 10 ns later with the sense latch preloaded at 0; 20 ns of run.
WRRD_STOP = 20e-9


def wrrd_figures(t, table, vdd):
    """CLK to DONE's 50% fall in the write, how long before the read's CLK edge it falls (positive
    when before), CLK to GO's 50% rise in the read, RBL's level (in % of VDD) as the read's PRE_N
    rises through VDD/2 (precharge off), and the read's errors: 1 when after the read's edge GO or
    the wordline never rose, or SAE did not rise after the wordline (a lost read whose SAE fires on
    the write's bitlines can leave Q right), or Q is not a clean 1 at the run's end; else 0. Returns
    {name: value}; a figure whose edges were not all found is left out, with its found flag at 0."""
    clk, go, done = (column(table, n) for n in ("v(clk)", "v(go)", "v(done)"))
    q, pre_n, rbl = (column(table, n) for n in ("v(q15)", "v(pre_n)", "v(rbl)"))
    wl, sae = column(table, "v(wl15)"), column(table, "v(sae)")
    write_edge = crossing(t, clk, vdd / 2, "rise", t[0], t[-1])
    if write_edge is None:
        raise MeasureError("no rising CLK edge: the clock buffer did not switch")
    read_edge = crossing(t, clk, vdd / 2, "rise", write_edge + 1e-9, t[-1])
    if read_edge is None:
        raise MeasureError("one rising CLK edge, not two")
    up = crossing(t, done, vdd / 2, "rise", write_edge, read_edge)
    down = None if up is None else crossing(t, done, vdd / 2, "fall", up, t[-1])
    go_up = crossing(t, go, vdd / 2, "rise", read_edge, t[-1])
    wl_up = crossing(t, wl, vdd / 2, "rise", read_edge, t[-1])
    sae_up = None if wl_up is None else crossing(t, sae, vdd / 2, "rise", wl_up, t[-1])
    fig = {"found_done_fall": int(down is not None), "read_go_rose": int(go_up is not None),
           "read_wl_rose": int(wl_up is not None), "read_sae_after_wl": int(sae_up is not None)}
    if down is not None:
        fig["t_clk_done_fall_ns"] = (down - write_edge) * 1e9
        fig["done_fall_before_edge_ns"] = (read_edge - down) * 1e9
    if go_up is not None:
        fig["read_clk_go_ns"] = (go_up - read_edge) * 1e9
        pre_up = crossing(t, pre_n, vdd / 2, "rise", read_edge, t[-1])
        fig["found_read_pre_n"] = int(pre_up is not None)
        if pre_up is not None:
            fig["rbl_at_read_start_pct"] = value_at(t, rbl, pre_up) / vdd * 100
    fig["read_errors"] = int(sae_up is None or go_up is None or bit(value_at(t, q, t[-1]), vdd) != 1)
    return fig


def wrrd(folder, vdd):
    """A write and the read of the same word at the next edge (wrrd_figures)."""
    _short_deck(folder, vdd, "wrrd.txt", WRRD_STOP, wrrd_figures)


def lowv(folder, vdd):
    """Reads only, at low supply: row 15 (the critical row, all 16 bits) and row 0 (column 15's
    nearest cell) of a checkerboard, then the same of its inverse (second transient, pat = 1).
    Prints the errors, the least split at SAE over the bits read, the slowest SAE-to-Q, and
    q_before_sae_fall_ns: the least time by which each Q edge comes before its SAE falls. The Q
    latch closes as SAE falls, and in the product DONE ends SAE (lowv runs the controller's own GO
    flop with DONE connected), so a latch slower than the self-timed pulse makes this negative."""
    bench, tables = _bench("lowv", folder, ["lowv_0.txt", "lowv_1.txt"])
    errors, splits, settle, margins, found = 0, [], [], [], True
    for invert, table in enumerate(tables):
        t = column(table, "time")
        edges = _clock_edges(bench, t, column(table, "v(clk)"), vdd)
        reads = bench.reads()
        errors += _sampled_errors(t, table, edges, reads, vdd, bool(invert))
        before = bench.latch if not invert else ~bench.latch & stimulus.MASK
        for index, word, mask in reads:
            word = ~word & stimulus.MASK if invert else word
            start, stop = edges[index], edges[index + 1]
            sae = crossing(t, column(table, "v(xcrit.sae)"), vdd / 2, "rise", start, stop)
            if sae is None:
                found = False
                continue
            sae_fall = crossing(t, column(table, "v(xcrit.sae)"), vdd / 2, "fall", sae, stop)
            columns = [c for c in range(stimulus.BITS) if mask >> c & 1]
            splits += _split(t, table, sae, word, columns).values()
            for c, time in _read_edges(t, table, start, stop, word, before, vdd, mask).items():
                if time is None or sae_fall is None:
                    found = False
                else:
                    settle.append(time - sae)
                    margins.append(sae_fall - time)
            before = (before & ~mask) | (word & mask)
    say("errors", errors)
    say("found_sae_q", int(found))
    if found and splits:
        say("split_min_mv", min(splits) * 1e3)
    if found and settle:
        say("t_sae_q_max_ns", max(settle) * 1e9)
        say("q_before_sae_fall_ns", min(margins) * 1e9)


def rw(folder, vdd):
    """The whole circuit: errors of every read of the March sequence, and the highest voltage on a
    wordline that its cycle did not address (R1, R4, R9)."""
    bench, (table,) = _bench("rw", folder, ["rw.txt"])
    t = column(table, "time")
    edges = _clock_edges(bench, t, column(table, "v(clk)"), vdd)
    errors = _sampled_errors(t, table, edges, bench.reads(), vdd)
    late = _overruns(t, table, edges, vdd)
    highest = 0.0
    for k, op in enumerate(bench.ops):
        inside = (t >= edges[k]) & (t <= edges[k + 1])
        for row in range(stimulus.WORDS):
            if row != op.addr or op.kind == "N":
                highest = max(highest, float(np.max(column(table, f"v(xmac.wl{row})")[inside])))
    say("overruns", late)
    say("errors", errors + late)
    say("wl_unselected_max_mv", highest * 1e3)


def _supply_current(folder, name, start_cycle, stop_cycle):
    bench, (table,) = _bench(name, folder, [f"{name}.txt"])
    t = column(table, "time")
    edges = bench.edges()
    # ngspice gives a source's current flowing into its positive node: the macro draws -i
    return bench, -average(t, column(table, "i(vddm)"), edges[start_cycle], edges[stop_cycle])


STANDBY_BLOCKS = [("core", "vdda"), ("rlogic", "vddr"), ("footer", "vddf"), ("decoder", "vddd"),
                  ("timing", "vddt"), ("sense", "vdds"), ("wdrv", "vddw")]


def standby_levels_ok(table, vdd):
    """1 if every standby output sits at its level through the whole run, within 10% of VDD of its
    rail (R20): the wordlines and RWL, PRE_N (bitlines precharged), SAE and WEN low; each Q at
    whichever rail it started at. Else 0."""
    low = [f"v(xmac.wl{r})" for r in range(stimulus.WORDS)] + ["v(xmac.rwl)", "v(xmac.pre_n)", "v(xmac.sae)", "v(xmac.xper.wen)"]
    ok = all(np.max(column(table, name)) <= RAIL_FRACTION * vdd for name in low)
    for c in range(stimulus.BITS):
        q = column(table, f"v(q{c})")
        rail = vdd if q[0] > vdd / 2 else 0.0
        ok = ok and np.max(np.abs(q - rail)) <= RAIL_FRACTION * vdd
    return int(ok)


def standby(folder, vdd):
    """The macro's standby current, block by block, each from its own supply source, averaged over
    the last of the bench's idle cycles, and their sum; the sum over the cycle before is printed
    beside it (it shows the run has settled), and VSSA's level and drift over the measured cycle
    (R16)."""
    bench, (table,) = _bench("standby", folder, ["standby.txt"])
    t = column(table, "time")
    edges = bench.edges()
    last, before = (edges[-2], edges[-1]), (edges[-3], edges[-2])
    shares = {}
    for block, source in STANDBY_BLOCKS:
        # ngspice gives a source's current flowing into its positive node: a block draws -i
        shares[block] = -average(t, column(table, f"i({source})"), *last)
    total_before = sum(-average(t, column(table, f"i({source})"), *before) for _, source in STANDBY_BLOCKS)
    vssa = column(table, "v(xmac.vssa)")
    say("i_standby_ua", sum(shares.values()) * 1e6)
    say("i_standby_before_ua", total_before * 1e6)
    for block, current in shares.items():
        say(f"i_{block}_ua", current * 1e6)
    say("vssa_mv", value_at(t, vssa, last[1]) * 1e3)
    say("vssa_drift_mv", (value_at(t, vssa, last[1]) - value_at(t, vssa, last[0])) * 1e3)
    say("standby_levels_ok", standby_levels_ok(table, vdd))


def retention(folder, vdd):
    """Standby as a mode: the pattern held through the standby hold at VSSA's retention level, then
    every word read back (benches/retention.sp defines the figures). The hold is the bench's first
    ops, ME low; the wake edge is the first read's CLK edge."""
    bench, (table,) = _bench("retention", folder, ["retention.txt"])
    t = column(table, "time")
    edges = _clock_edges(bench, t, column(table, "v(clk)"), vdd)
    reads = bench.reads()
    hold = reads[0][0]
    if any(op.kind != "N" for op in bench.ops[:hold]) or hold == 0:
        raise MeasureError("the retention bench must start with its standby hold (ME low) before the reads")
    wake = edges[hold]
    say("errors", _sampled_errors(t, table, edges, reads, vdd))
    # the first read whose every bit is right at its sampling edge
    first_right = None
    for k, (index, word, mask) in enumerate(reads):
        if _sampled_errors(t, table, edges, [(index, word, mask)], vdd) == 0:
            first_right = k
            break
    found = first_right is not None
    say("found_right_read", int(found))
    if found:
        index = reads[first_right][0]
        say("wake_cycles", index + 1 - hold)
        say("t_wake_ns", (edges[index + 1] - wake) * 1e9)
    # access of each read, and the split at SAE over every read and column
    sae_v = column(table, "v(xmac.sae)")
    before, accesses, splits, found_sae = bench.latch, [], [], True
    for index, word, mask in reads:
        start, stop = edges[index], edges[index + 1]
        q = _read_edges(t, table, start, stop, word, before, vdd, mask)
        if q and all(time is not None for time in q.values()):
            accesses.append(max(q.values()) - start)
        elif q:
            accesses.append(None)
        sae = crossing(t, sae_v, vdd / 2, "rise", start, stop)
        if sae is None:
            found_sae = False
        else:
            splits += _split(t, table, sae, word, range(stimulus.BITS), prefix="xmac").values()
        before = word
    say("found_sae", int(found_sae))
    if accesses and accesses[0] is not None:
        say("t_wake_access_ns", accesses[0] * 1e9)
    later = [a for a in accesses[1:]]
    if later and all(a is not None for a in later):
        say("t_access_max_ns", max(later) * 1e9)
    if found_sae and splits:
        say("split_min_mv", min(splits) * 1e3)
    # the hold: VSSA and Q from the start to the wake edge
    vssa = column(table, "v(xmac.vssa)")
    say("vssa_hold_mv", value_at(t, vssa, wake) * 1e3)
    say("vssa_hold_drift_mv", (value_at(t, vssa, wake) - vssa[0]) * 1e3)
    inside = t <= wake
    worst = 0.0
    for c in range(stimulus.BITS):
        qc = column(table, f"v(q{c})")[inside]
        rail = vdd if bench.latch >> c & 1 else 0.0
        worst = max(worst, float(np.max(np.abs(qc - rail))))
    say("q_standby_from_rail_pct", worst / vdd * 100)


def power(folder, vdd):
    """The macro's supply current at 100 MHz, reads and writes alternating, averaged over cycles 2
    to 5 (write, read, write, read) after two cycles of warm-up; the controller is on VDDC."""
    bench, current = _supply_current(folder, "power", 2, 6)
    say("i_avg_ma", current * 1e3)
    say("energy_pj", current * vdd * stimulus.PERIOD * 1e12)
    # the same window cycle by cycle, for the datasheet's energy a write and a read: the mean of the
    # window's write cycles and of its read cycles (the stimulus's operations, W R W R)
    table = read_table(folder / "power.txt")
    t, i = column(table, "time"), column(table, "i(vddm)")
    edges, ops = bench.edges(), bench.ops
    for kind, name in (("W", "energy_write_pj"), ("R", "energy_read_pj")):
        cycles = [k for k in range(2, 6) if ops[k].kind == kind]
        if not cycles:
            raise MeasureError(f"power: no {kind} cycle among cycles 2 to 5 of the stimulus")
        amps = [-average(t, i, edges[k], edges[k + 1]) for k in cycles]
        say(name, float(np.mean(amps)) * vdd * stimulus.PERIOD * 1e12)


HOLD_END, WAKE_SAMPLE = 20e-9, 30e-9   # benches/hold.sp: the hold's end (PRE_N rises) and the sampling


def hold(folder, vdd):
    """The array's hold at VSSA's retention level and its wake (benches/hold.sp defines the figures):
    a checkerboard, row r column c holding (r + c) mod 2."""
    table = read_table(folder / "hold.txt")
    t, vssa = column(table, "time"), column(table, "v(vssa)")
    if t[-1] < WAKE_SAMPLE - 1e-12:
        raise MeasureError(f"hold.txt: the run ends at {t[-1]:.4g} s, before {WAKE_SAMPLE:.4g} s")
    during = t <= HOLD_END
    lost, least = 0, math.inf
    for r in range(stimulus.WORDS):
        for c in range(stimulus.BITS):
            high, low = ("q", "qb") if (r + c) % 2 else ("qb", "q")
            node = f"xcore.xarr.xr{r}.xc{c}"
            v_high, v_low = column(table, f"v({node}.{high})"), column(table, f"v({node}.{low})")
            held = (np.min(v_high[during]) >= (1 - RAIL_FRACTION) * vdd
                    and np.max((v_low - vssa)[during]) <= RAIL_FRACTION * vdd
                    and bit(value_at(t, v_high, WAKE_SAMPLE), vdd) == 1
                    and bit(value_at(t, v_low, WAKE_SAMPLE), vdd) == 0)
            lost += not held
            least = min(least, value_at(t, v_high, HOLD_END) - value_at(t, v_low, HOLD_END))
    say("vssa_level_mv", value_at(t, vssa, HOLD_END) * 1e3)
    say("vssa_drift_mv", (value_at(t, vssa, HOLD_END) - vssa[0]) * 1e3)
    say("i_core_na", -average(t, column(table, "i(vdd)"), t[0], HOLD_END) * 1e9)
    say("hold_diff_min_mv", least * 1e3)
    say("vssa_wake_mv", value_at(t, vssa, WAKE_SAMPLE) * 1e3)
    say("cells_lost", lost)


BENCHES = {"snm": snm, "read": read, "core": core, "write": write, "lowv": lowv, "rw": rw, "standby": standby, "power": power,
           "hold": hold, "retention": retention, "wrep": wrep, "wrrd": wrrd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}  (reads $SIGNOFF_DIR, $SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"measure.py: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder, vdd)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
