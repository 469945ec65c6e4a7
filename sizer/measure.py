"""The column deck's figures, from the ASCII raw file one corner run writes.

A missing, truncated or garbled output raises (tables.ngspice.NgspiceError from the reader, or
MeasureError here for a vector that is missing or a run that ends early): a run that cannot be
measured is never a number. An edge the circuit never made is not an error: its found flag is 0,
the figures that rest on it are absent, and the run is marked as not working (`works` False).

Figures (times in ns, voltages in mV, energies in pJ), for read 1 (cycle 0, the cell holds 1, Q
rises) and read 2 (cycle 2, the cell holds 0 after the write, Q falls):
  access_ns      WLEN rising through VDD/2 at the word-line driver's input to Q within 10% of its
                 rail (0.9 VDD rising, 0.1 VDD falling), the worse of the two reads
  clk_q50_ns     CLK at the GO flop through VDD/2 to Q through VDD/2, the worse read (the critical
                 deck's read_access is measured so, from CLK at the controller pin)
  split1_mv, split2_mv   BL - BLB at SAE rising through VDD/2, positive in the direction of the data
  e_col_pj, e_rep_pj, e_tim_pj   energy a cycle from VCOL, VREP, VTIM: the mean of the write
                 cycle and the read after it (reads and writes alternating, as the power bench)
  works          both reads right at the next CLK edge (within 10% of the rail, R10), the write
                 flipped the cell, SAE stayed low in the write (R3), GO and DONE low at every
                 next edge (the self-timed cycle ended), and every edge found
"""
import numpy as np

from tables.ngspice import NgspiceError, read_raw_ascii

RAIL = 0.10


class MeasureError(NgspiceError):
    """The run's output cannot be measured: a vector missing, a window empty, the run too short."""


def crossing(t, v, level, edge, start, stop):
    """First time in [start, stop] where v crosses level rising or falling (linear interpolation);
    None if it does not."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    idx = np.nonzero((t >= start) & (t <= stop))[0]
    if len(idx) < 2:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds {len(idx)} points")
    a = v[idx[:-1]] - level
    b = v[idx[1:]] - level
    hit = np.nonzero((a < 0) & (b >= 0))[0] if edge == "rise" else np.nonzero((a > 0) & (b <= 0))[0]
    if len(hit) == 0:
        return None
    i = idx[hit[0]]
    ai, bi = v[i] - level, v[i + 1] - level
    return float(t[i] + (t[i + 1] - t[i]) * ai / (ai - bi))


def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def bit(voltage, vdd):
    if voltage >= (1 - RAIL) * vdd:
        return 1
    if voltage <= RAIL * vdd:
        return 0
    return None


def energy(t, i, vdd, start, stop):
    """Energy the source delivers over [start, stop], in J (ngspice's branch current flows into the
    source's + terminal, so a supply's is negative)."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    y = np.interp(grid, t, i)
    return float(-vdd * np.sum((y[1:] + y[:-1]) * np.diff(grid)) / 2)


def vectors(raw, names):
    missing = [n for n in names if n not in raw]
    if missing:
        raise MeasureError(f"the output has no {missing}; it has {[k for k in raw if k != '_header']}")
    return {n: raw[n] for n in names}


def measure(raw, vdd, source_edges):
    """Figures of one run. raw: {name: array} as read_raw_ascii returns; source_edges: the CLK
    source's rising edges (one a cycle and one after the last)."""
    names = ["time", "v(clk)", "v(go)", "v(done)", "v(wlen)", "v(sae)", "v(bl)", "v(blb)", "v(q)",
             "v(xc15.q)", "i(vcol)", "i(vrep)", "i(vtim)"]
    x = vectors(raw, names)
    t = x["time"]
    if t[-1] < source_edges[-1] + 0.1e-9:
        raise MeasureError(f"the run ends at {t[-1]:.4g} s, before the last sampling edge {source_edges[-1]:.4g} s")
    f = {}
    edges = []
    for k, e in enumerate(source_edges):
        c = crossing(t, x["v(clk)"], vdd / 2, "rise", e - 0.2e-9, e + 0.5e-9)
        if c is None:
            raise MeasureError(f"no rising CLK near {e:.4g} s: the clock buffers did not switch")
        edges.append(c)
    works = True
    for label, cyc, data in (("1", 0, 1), ("2", 2, 0)):
        start, stop = edges[cyc], edges[cyc + 1]
        wlen = crossing(t, x["v(wlen)"], vdd / 2, "rise", start, stop)
        sae = crossing(t, x["v(sae)"], vdd / 2, "rise", start, stop)
        edge = "rise" if data else "fall"
        q_rail = crossing(t, x["v(q)"], (1 - RAIL) * vdd if data else RAIL * vdd, edge, start, stop)
        q50 = crossing(t, x["v(q)"], vdd / 2, edge, start, stop)
        f[f"found_wlen{label}"] = int(wlen is not None)
        f[f"found_sae{label}"] = int(sae is not None)
        f[f"found_q{label}"] = int(q_rail is not None)
        if wlen is not None and q_rail is not None:
            f[f"access{label}_ns"] = (q_rail - wlen) * 1e9
        if q50 is not None:
            f[f"clk_q50_{label}_ns"] = (q50 - start) * 1e9
        if sae is not None:
            bl, blb = value_at(t, x["v(bl)"], sae), value_at(t, x["v(blb)"], sae)
            f[f"split{label}_mv"] = ((bl - blb) if data else (blb - bl)) * 1e3
            if wlen is not None:
                f[f"wlen_sae{label}_ns"] = (sae - wlen) * 1e9
            if q_rail is not None:
                f[f"sae_q{label}_ns"] = (q_rail - sae) * 1e9
        got = bit(value_at(t, x["v(q)"], stop), vdd)
        f[f"q_right{label}"] = int(got == data)
        works &= all(f[k] for k in (f"found_wlen{label}", f"found_sae{label}", f"found_q{label}", f"q_right{label}"))
        works &= f"split{label}_mv" in f and f"clk_q50_{label}_ns" in f
    # the write: the cell holds 0 at the write's next edge, and SAE stayed low through it (R3)
    f["write_right"] = int(bit(value_at(t, x["v(xc15.q)"], edges[2]), vdd) == 0)
    w = (t >= edges[1]) & (t <= edges[2])
    f["sae_in_write_mv"] = float(np.max(x["v(sae)"][w])) * 1e3
    f["sae_quiet_in_write"] = int(f["sae_in_write_mv"] < vdd / 2 * 1e3)
    late = 0
    for k in range(len(edges) - 1):
        late += value_at(t, x["v(go)"], edges[k + 1]) > vdd / 2 or value_at(t, x["v(done)"], edges[k + 1]) > vdd / 2
    f["cycles_ended"] = int(late == 0)
    works &= bool(f["write_right"] and f["sae_quiet_in_write"] and f["cycles_ended"])
    if "access1_ns" in f and "access2_ns" in f:
        f["access_ns"] = max(f["access1_ns"], f["access2_ns"])
    if "clk_q50_1_ns" in f and "clk_q50_2_ns" in f:
        f["clk_q50_ns"] = max(f["clk_q50_1_ns"], f["clk_q50_2_ns"])
    for name, vec in (("col", "i(vcol)"), ("rep", "i(vrep)"), ("tim", "i(vtim)")):
        e = energy(t, x[vec], vdd, edges[1], edges[3]) / 2
        f[f"e_{name}_pj"] = e * 1e12
    f["works"] = int(works)
    f["points"] = int(len(t))
    return f


def measure_file(path, vdd, source_edges):
    return measure(read_raw_ascii(path), vdd, source_edges)
