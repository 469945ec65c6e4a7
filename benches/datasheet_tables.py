"""The datasheet's per-corner tables (docs/datasheet.md, "Read" and "Write"), printed as Markdown from
the run folders of a signoff run:

    python benches/datasheet_tables.py build/signoff/islant/spec

Each run folder of the read and write benches at 'CORNER_temp_T' holds post.log, the figures that
benches/measure.py printed ('name = number'). The read table gives CLK-GO, GO-WL, WL-SAE, SAE-Q, the
access and the split; the write table the far cell's WL-and-WEN window, its flip time and their
ratio (least and greatest of the bench's writes), CLK to DONE's fall in the slower write and the
slower read, and the least cycle: the slower of the two, since DONE must be low when the next GO
rises or it clears that GO (rtl/islant_ctrl.sv). GO has then been low since DONE's rise, longer
than islant_timing's GO_LATE takes to fall (0.31 ns at ss 1.08 V). It judges nothing; a missing folder, log or figure, or a line it cannot read, stops it
(exit 1).
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = [("typ", "tt 1.20 V"), ("slow_cold", "ss 1.08 V"), ("fast_hot", "ff 1.32 V"), ("sf_cold", "sf 1.08 V"),
           ("fs_hot", "fs 1.08 V")]
TEMPS = ["-40", "125"]
READ = [("t_clk_go_ns", "CLK-GO (ns)", 3), ("t_go_wl_ns", "GO-WL (ns)", 3), ("t_wl_sae_ns", "WL-SAE (ns)", 3),
        ("t_sae_q_ns", "SAE-Q (ns)", 3), ("t_access_ns", "access (ns)", 3), ("split_mv", "split (mV)", 1)]
WRITE = [("window_ns", "window (ns)", 2), ("flip_ns", "flip (ns)", 2), ("window_over_flip", "window / flip", 2),
         ("window_over_flip_max", "greatest", 2), ("t_clk_done_fall_ns", "CLK-DONE fall, write (ns)", 2),
         ("t_clk_done_fall_read_ns", "CLK-DONE fall, read (ns)", 2)]
LEAST_CYCLE = ("least cycle (ns)", 2)
LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise TableError(f"{log}: no such file")
    out = {}
    for line in log.read_text().splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise TableError(f"{log}: unread line {line!r}")
        try:
            out[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TableError(f"{log}: {line!r}: not a number")
    return out


def least_cycle(found):
    """The least cycle at a corner, ns: the slower of a write's and a read's CLK to DONE's fall."""
    return max(found["t_clk_done_fall_ns"], found["t_clk_done_fall_read_ns"])


def table(spec, bench, columns, cycle=False):
    labels = [label for _, label, _ in columns] + ([LEAST_CYCLE[0]] if cycle else [])
    head = "| corner | temperature | " + " | ".join(labels) + " |"
    rows = [head, "|" + "---|" * (len(labels) + 2)]
    for corner, label in CORNERS:
        for temp in TEMPS:
            found = figures(spec / bench / f"{corner}_temp_{temp}")
            missing = [key for key, _, _ in columns if key not in found]
            if missing:
                raise TableError(f"{spec / bench / f'{corner}_temp_{temp}'}: no {missing}")
            cells = [f"{found[k]:.{d}f}" for k, _, d in columns]
            if cycle:
                cells.append(f"{least_cycle(found):.{LEAST_CYCLE[1]}f}")
            rows.append(f"| {label} | {temp} C | " + " | ".join(cells) + " |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="a signoff run's spec folder, e.g. build/signoff/islant/spec")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    try:
        out = ["Read (bench read, critical deck from the extraction):", ""] + table(spec, "read", READ)
        out += ["", "Write (bench write, the far cell):", ""] + table(spec, "write", WRITE, cycle=True)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
