"""The sense bench's measurement (benches/sense.sp): one sense amplifier's input offset and its
latch's resolution time, for one mismatch sample.

Product code: the bench's `post` runs `python benches/sense_offset.py`, which reads the deck's
tables in $SIGNOFF_DIR and prints `name = number`. A missing or garbled table raises MeasureError
and exits non-zero; an offset or an edge that was not found prints its found flag as 0 and leaves
its figure unprinted, so the row is missed.

sense_trials.txt: the search's trials, in the order run: the split s = V(BL) - V(BLB) in volts and
Q at the end of the run. Q reads 1 or 0 only within 10% of VDD of its rail. The amplifier reads a 1
(Q high) for s above its offset and a 0 below, so the trials, ordered by split, must read 0 up to
some split and 1 above it; the offset is the midpoint of the highest split that read 0 and the
lowest that read 1, found only if those two lie within FLIP_BRACKET of each other (the search
ends with a 0.25 mV bracket) and every trial reads in that order. A trial left between the rails,
trials out of order (a 1 below a 0) or no flip within the search's range: found_offset = 0.

sense_rise.txt, sense_fall.txt: the runs at a split of +70 mV (Q preloaded low, must rise) and
-70 mV (Q preloaded high, must fall). t_resolve_ns: SAE crossing VDD/2 to Q crossing VDD/2, the
worse of the two; found only if both Q edges are made and each run ends with Q at its rail.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, bit, column, crossing, read_table, say  # noqa: E402

FLIP_BRACKET = 0.5e-3      # V: the widest bracket that counts as the flip point (the search's is 0.25 mV)
RESOLVE_SPLIT = 0.070      # V: the split of the two resolution runs (row 2's least split)


def offset(splits, qs, vdd):
    """The flip point in volts from the trials (split, Q at the end), or None when it is not found
    (see the module's description)."""
    if len(splits) != len(qs) or not splits:
        raise MeasureError("the trials table holds no trials")
    bits = [bit(q, vdd) for q in qs]
    if any(b is None for b in bits):
        return None
    zeros = [s for s, b in zip(splits, bits) if b == 0]
    ones = [s for s, b in zip(splits, bits) if b == 1]
    if not zeros or not ones:
        return None
    below, above = max(zeros), min(ones)
    if above <= below or above - below > FLIP_BRACKET + 1e-9:
        return None
    return (below + above) / 2


def resolve_time(table, vdd, rises):
    """SAE at VDD/2 to Q at VDD/2 in one resolution run, or None if Q did not make its edge or did
    not end at its rail."""
    t = column(table, "time")
    sae = crossing(t, column(table, "v(sae)"), vdd / 2, "rise", t[0], t[-1])
    if sae is None:
        return None
    q = column(table, "v(q)")
    edge = crossing(t, q, vdd / 2, "rise" if rises else "fall", sae, t[-1])
    if edge is None or bit(q[-1], vdd) != int(rises):
        return None
    return edge - sae


def measure(folder, vdd):
    trials = read_table(folder / "sense_trials.txt")
    splits, qs = list(column(trials, "split")), list(column(trials, "q"))
    flip = offset(splits, qs, vdd)
    say("trials", len(splits))
    say("found_offset", int(flip is not None))
    if flip is not None:
        say("offset_mv", flip * 1e3)
    times = [resolve_time(read_table(folder / name), vdd, rises)
             for name, rises in (("sense_rise.txt", True), ("sense_fall.txt", False))]
    found = all(time is not None for time in times)
    say("found_resolve", int(found))
    if found:
        say("t_resolve_ns", max(times) * 1e9)


def main(argv):
    if len(argv) != 1:
        print("usage: sense_offset.py  (reads $SIGNOFF_DIR, $SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"sense_offset.py: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})", file=sys.stderr)
        return 2
    try:
        measure(folder, vdd)
    except MeasureError as error:
        print(f"sense_offset.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
