"""The datasheet's per-corner tables (docs/datasheet.md, "Read" and "Write"), printed as Markdown from
the run folders of a signoff run:

    python benches/datasheet_tables.py build/signoff/islant/spec

Each run folder of the read and write benches at 'CORNER_temp_T' holds post.log, the figures that
benches/measure.py printed ('name = number'). The read table gives CLK-GO, GO-WL, WL-SAE, SAE-Q, the
access and the split; the write table the far cell's WL-and-WEN window, its flip time and their
ratio. It judges nothing; a missing folder, log or figure, or a line it cannot read, stops it (exit 1).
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
WRITE = [("window_ns", "window (ns)", 2), ("flip_ns", "flip (ns)", 2), ("window_over_flip", "window / flip", 2)]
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


def table(spec, bench, columns):
    head = "| corner | temperature | " + " | ".join(label for _, label, _ in columns) + " |"
    rows = [head, "|" + "---|" * (len(columns) + 2)]
    for corner, label in CORNERS:
        for temp in TEMPS:
            found = figures(spec / bench / f"{corner}_temp_{temp}")
            missing = [key for key, _, _ in columns if key not in found]
            if missing:
                raise TableError(f"{spec / bench / f'{corner}_temp_{temp}'}: no {missing}")
            rows.append(f"| {label} | {temp} C | " + " | ".join(f"{found[k]:.{d}f}" for k, _, d in columns) + " |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="a signoff run's spec folder, e.g. build/signoff/islant/spec")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    try:
        out = ["Read (bench read, critical deck from the extraction):", ""] + table(spec, "read", READ)
        out += ["", "Write (bench write, the far cell):", ""] + table(spec, "write", WRITE)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
