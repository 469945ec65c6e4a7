"""Measuring functions of the sizing tables: pure numpy, no ngspice.

Every function raises MeasureError rather than return a made-up number: a table holds either a
measured value or nothing (and then make tables stops).

Sign convention: the table code passes magnitudes (|VGS|, |VDS|, |ID|) for both polarities, so the
same functions serve nmos and pmos.
"""
import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the data given."""


def _check_sweep(x, y, name="sweep"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name}: x and y must be 1-D arrays of one length, got {x.shape} and {y.shape}")
    if x.size < 3:
        raise MeasureError(f"{name}: need at least 3 points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: non-finite values")
    if not np.all(np.diff(x) > 0):
        raise MeasureError(f"{name}: x must increase strictly")
    return x, y


def derivative(y, x):
    """dy/dx on a (possibly non-uniform) grid: second-order central differences inside, second-order
    one-sided differences at both ends (numpy.gradient, edge_order=2)."""
    x, y = _check_sweep(x, y, "derivative")
    return np.gradient(y, x, edge_order=2)


def gm_and_gm_over_id(vgs, id_):
    """gm = dID/dVGS by numerical derivative of the DC sweep, and gm/ID (1/V).

    ID must be positive at every point (magnitudes for pmos); a zero or negative current means the
    sweep is not a transfer curve of one device, and gm/ID would be meaningless there."""
    vgs, id_ = _check_sweep(vgs, id_, "gm/ID")
    if np.any(id_ <= 0):
        k = int(np.argmax(id_ <= 0))
        raise MeasureError(f"gm/ID: ID is not positive at VGS = {vgs[k]:.3f} V ({id_[k]:.3e} A)")
    gm = derivative(id_, vgs)
    return gm, gm / id_


def gds_central(id_minus, id_plus, dvds):
    """gds = (ID(VDS + dV) - ID(VDS - dV)) / (2 dV): two DC sweeps of VGS at VDS -/+ dV."""
    a = np.asarray(id_minus, dtype=float)
    b = np.asarray(id_plus, dtype=float)
    if a.shape != b.shape:
        raise MeasureError(f"gds: sweeps of different lengths {a.shape} and {b.shape}")
    if not dvds > 0:
        raise MeasureError(f"gds: step must be positive, got {dvds}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("gds: non-finite currents")
    return (b - a) / (2.0 * dvds)


def vth_max_gm(vgs, id_, vds):
    """Threshold voltage by maximum-gm linear extrapolation in the linear region.

    Sweep VGS at a small VDS (the tables use 50 mV); at the VGS of maximum gm draw the tangent of
    ID(VGS); it meets ID = 0 at VGS0 = VGS_max - ID_max / gm_max, and Vth = VGS0 - VDS/2 (the VDS/2
    term because ID ~ (VGS - Vth - VDS/2) VDS in the linear region).

    Why this method and not a constant current (e.g. 100 nA x W/L): on this kit long, narrow nmos at
    fast_hot already pass more than that at VGS = 0 (W 0.15 L 3: about 10 nA off current against a
    5 nA criterion), so a constant-current threshold does not exist there; the tangent always does.

    Returns (vth, vgs_at_gm_max, gm_max). Raises if the maximum of gm is at either end of the sweep:
    then the sweep has not reached (or started before) the point the method needs."""
    vgs, id_ = _check_sweep(vgs, id_, "Vth")
    if not vds > 0:
        raise MeasureError(f"Vth: VDS must be positive (magnitude), got {vds}")
    gm = derivative(id_, vgs)
    k = int(np.argmax(gm))
    if k == 0 or k == vgs.size - 1:
        raise MeasureError(f"Vth: maximum gm at the end of the sweep (VGS = {vgs[k]:.3f} V); "
                           "the max-gm extrapolation needs a peak inside the sweep")
    if not gm[k] > 0:
        raise MeasureError("Vth: gm is not positive anywhere")
    vth = vgs[k] - id_[k] / gm[k] - vds / 2.0
    return float(vth), float(vgs[k]), float(gm[k])


def crossings(t, v, level):
    """Times at which v crosses level, by linear interpolation between samples, and the direction of
    each (+1 rising, -1 falling). A sample exactly at the level counts as above it."""
    t, v = _check_sweep(t, v, "crossings")
    s = v - level
    s = np.where(s == 0.0, np.finfo(float).tiny, s)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    times = t[idx] + frac * (t[idx + 1] - t[idx])
    dirs = np.where(s[idx + 1] > 0, 1, -1)
    return times, dirs


def inverter_delays(t, vin, vout, vdd, settle=0.05):
    """50%-50% propagation delays of an inverting stage, and its output's 10%-90% transition times.

    The waveform must hold one rising and one falling input edge (either order); the output must
    cross VDD/2 exactly once, inverted, after each input edge and before the next, and must be within
    settle x VDD of its rail when the input starts to move and at the end. Delays are named by the
    OUTPUT edge:
      tp_rise: input falls, output rises (tpLH)
      tp_fall: input rises, output falls (tpHL)
    Returns a dict with tp_rise, tp_fall, tp_avg, tr_out, tf_out (seconds)."""
    t, vin = _check_sweep(t, vin, "inverter input")
    _, vout = _check_sweep(t, vout, "inverter output")
    tin, din = crossings(t, vin, 0.5 * vdd)
    tout, dout = crossings(t, vout, 0.5 * vdd)
    if len(tin) != 2 or din[0] == din[1]:
        raise MeasureError(f"inverter: expected one rising and one falling input edge, found "
                           f"{len(tin)} crossings of VDD/2 with directions {list(din)}")
    if len(tout) != 2:
        raise MeasureError(f"inverter: expected two output crossings of VDD/2, found {len(tout)}")
    res = {}
    window_end = [tin[1], t[-1]]
    for k in range(2):
        sel = [j for j in range(2) if tin[k] < tout[j] <= window_end[k]]
        if len(sel) != 1:
            raise MeasureError(f"inverter: input edge at {tin[k]:.4g} s has {len(sel)} output "
                               "crossings before the next edge (want exactly 1)")
        j = sel[0]
        if dout[j] != -din[k]:
            raise MeasureError(f"inverter: output edge at {tout[j]:.4g} s is not inverted")
        rising = dout[j] > 0
        # settled: where the input is 10% of its swing into this edge, the output is at its rail
        t_start = _last_crossing_before(t, vin, 0.1 * vdd if din[k] > 0 else 0.9 * vdd, tin[k])
        rail = 0.0 if rising else vdd
        v_start = float(np.interp(t_start, t, vout))
        if abs(v_start - rail) > settle * vdd:
            raise MeasureError(f"inverter: output at {v_start:.3f} V, not settled to {rail:.2f} V "
                               f"when the input edge at {tin[k]:.4g} s starts")
        res["tp_rise" if rising else "tp_fall"] = float(tout[j] - tin[k])
        t10 = _first_crossing_after(t, vout, 0.1 * vdd, tin[k], window_end[k])
        t90 = _first_crossing_after(t, vout, 0.9 * vdd, tin[k], window_end[k])
        res["tr_out" if rising else "tf_out"] = abs(t90 - t10)
    final_rail = vdd if dout[int(np.argmax(tout))] > 0 else 0.0
    if abs(vout[-1] - final_rail) > settle * vdd:
        raise MeasureError(f"inverter: output ends at {vout[-1]:.3f} V, not settled to {final_rail:.2f} V")
    if res["tp_rise"] <= 0 or res["tp_fall"] <= 0:
        raise MeasureError(f"inverter: non-positive delay {res}")
    res["tp_avg"] = 0.5 * (res["tp_rise"] + res["tp_fall"])
    return res


def _first_crossing_after(t, v, level, t0, t1):
    times, _ = crossings(t, v, level)
    sel = times[(times > t0) & (times <= t1)]
    if sel.size == 0:
        raise MeasureError(f"no crossing of {level:.3f} V between {t0:.4g} and {t1:.4g} s")
    return float(sel[0])


def _last_crossing_before(t, v, level, t1):
    times, _ = crossings(t, v, level)
    sel = times[times < t1]
    if sel.size == 0:
        raise MeasureError(f"no crossing of {level:.3f} V before {t1:.4g} s")
    return float(sel[-1])


def at_value(x, y, x0):
    """y at x = x0 by linear interpolation in log(x) (x > 0, increasing); raises outside the data.
    Used to quote gm/ID at a given ID/W."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.any(x <= 0) or not np.all(np.diff(x) > 0):
        raise MeasureError("at_value: x must be positive and increasing")
    if not (x[0] <= x0 <= x[-1]):
        raise MeasureError(f"at_value: {x0} outside the data {x[0]:.3g}..{x[-1]:.3g}")
    return float(np.interp(np.log(x0), np.log(x), y))
