"""The D-pin capacitance of the kit's sg13g2_dfrbpq_1 (make dpin).

The benches (read, write, lowv, rw, power) load each Q with this capacitance and 20 fF of wire in
place of a clocked flip-flop, whose 26 transistors a bit were 512 of lowv's 1,994 and of the whole
circuit's 4,152 (runs/runtime.md). Here: D ramps
0 to vdd in 1 ns, holds, and ramps back, with CLK held low and then high; the capacitance is the
charge into D over each ramp over vdd, at typ and at the two process corners that bound a gate's
capacitance, 25 C.

    .venv/bin/python benches/dpin_cap.py
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tables.ngspice import NgspiceError, pdk_root, run_deck  # noqa: E402

CORNERS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
VDD = {"typ": 1.2, "slow": 1.08, "fast": 1.32}


def deck(corner, clk):
    kit = pdk_root() / "ihp-sg13g2"
    vdd = VDD[corner]
    return "\n".join([
        f"* D-pin charge of sg13g2_dfrbpq_1, {corner}, CLK held at {clk} (benches/dpin_cap.py)",
        f".lib {kit / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {CORNERS[corner]}",
        f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        "VDD vdd 0 %g" % vdd,
        "VCLK clk 0 %g" % (vdd * clk),
        f"VD d 0 pwl(0 0 1n 0 2n {vdd:g} 4n {vdd:g} 5n 0 7n 0)",
        "XF q clk d vdd vdd 0 sg13g2_dfrbpq_1",
        ".control", "set filetype=ascii", "tran 1p 7n", "write dpin.raw v(d) i(vd)", ".endc", ".end", ""])


def charges(raw, vdd):
    """(rise, fall) capacitance in farads from a parsed raw: the charge VD delivers into D over the
    rising ramp (1 to 4 ns) and the charge D returns over the falling one (4 to 7 ns), over vdd."""
    t, i = raw["time"], -raw["i(vd)"]
    if len(t) < 10:
        raise NgspiceError("too few points")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    at = lambda x: float(np.interp(x, t, q))
    return (at(3.9e-9) - at(0.9e-9)) / vdd, (at(3.9e-9) - at(6.9e-9)) / vdd


def main():
    worst = 0.0
    for corner in CORNERS:
        for clk in (0, 1):
            raw = run_deck(ROOT / "build" / "dpin" / f"{corner}_clk{clk}", deck(corner, clk), ["dpin.raw"])["dpin.raw"]
            rise, fall = charges(raw, VDD[corner])
            worst = max(worst, rise, fall)
            print(f"{corner} CLK={clk}: D rise {rise * 1e15:.3f} fF, D fall {fall * 1e15:.3f} fF")
    print(f"largest: {worst * 1e15:.3f} fF")


if __name__ == "__main__":
    main()
