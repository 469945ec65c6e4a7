"""Draw a run's waveforms (CLK, GO, DONE, the wordlines, Q) from its wrdata table into a PNG.

make demo runs it on the rw bench's table at typ:
    python benches/plot_waves.py build/signoff/islant.sim.rw/spec/rw/typ/rw.txt build/demo_rw_typ.png
The table is read by benches/measure.py's reader, so a missing, short or garbled table fails here
as it does there. Every trace the plot needs (time, v(clk), v(go), v(done), at least one wordline and
one Q) must be in the table, or the script stops with the name it did not find.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def traces(table):
    """The groups to draw: [(title, [(label, values)])], in the order of the plot's panels."""
    for name in ("time", "v(clk)", "v(go)", "v(done)"):
        measure.column(table, name)

    def numbered(pattern):
        found = []
        for name in table:
            match = re.fullmatch(pattern, name)
            if match:
                found.append((int(match.group(1)), name))
        return [name for _, name in sorted(found)]

    wordlines = numbered(r"v\((?:\w+\.)?wl(\d+)\)")
    outputs = numbered(r"v\(q(\d+)\)")
    if not wordlines:
        raise measure.MeasureError("the table has no wordline trace (v(...wlN))")
    if not outputs:
        raise measure.MeasureError("the table has no Q trace (v(qN))")
    return [
        ("CLK (controller pin)", [("CLK", table["v(clk)"])]),
        ("GO and DONE", [("GO", table["v(go)"]), ("DONE", table["v(done)"])]),
        ("wordlines", [(name[2:-1].split(".")[-1].upper(), table[name]) for name in wordlines]),
        ("Q (macro pins)", [(name[2:-1].upper(), table[name]) for name in outputs]),
    ]


def plot(table_path, png_path, title=None):
    table = measure.read_table(table_path)
    groups = traces(table)
    t_ns = table["time"] * 1e9
    figure, axes = plt.subplots(len(groups), 1, figsize=(11, 7.5), sharex=True)
    for axis, (name, lines) in zip(axes, groups):
        for label, values in lines:
            axis.plot(t_ns, values, linewidth=0.8, label=label if len(lines) <= 4 else None)
        axis.set_ylabel("V")
        axis.set_title(name, fontsize=9, loc="left")
        axis.grid(True, linewidth=0.3)
        if len(lines) <= 4:
            axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(title or f"Islant, schematic: {Path(table_path).parent.name} run of {Path(table_path).name}",
                    fontsize=10)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=90)
    plt.close(figure)
    return png_path


def main(argv):
    if len(argv) != 3:
        print("usage: plot_waves.py TABLE.txt OUT.png", file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2])
    except measure.MeasureError as error:
        print(f"plot_waves.py: {error}", file=sys.stderr)
        return 1
    print(f"plot_waves.py: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
