"""The four small PNG plots of make tables (committed under docs/, each well under 150 kB)."""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tables import decks  # noqa: E402

DPI = 90
MAX_BYTES = 150_000
SRC = "ngspice on the schematic device"


def _corner_label(c):
    section, vdd, temp = decks.CORNERS[c]
    return f"{c} ({section[4:]} {vdd:.2f} V {temp:g} C)"


def _save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise RuntimeError(f"{path}: {size} bytes, over the {MAX_BYTES} byte budget of a committed plot")
    return Path(path)


def _lcolors():
    cmap = plt.get_cmap("viridis")
    n = len(decks.LENGTHS_UM)
    return {l: cmap(i / (n - 1) * 0.9) for i, l in enumerate(decks.LENGTHS_UM)}


def plot_gmid(results, path, corner="typ", w=1.0, tag="half"):
    fig, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    col = _lcolors()
    for ax, dev in zip(axes, decks.DEVICES):
        for l in decks.LENGTHS_UM:
            res = results[decks.DcRun(dev, w, l, corner).name]
            b = res["bias"][tag]
            idw = b["id"] / w * 1e6
            keep = idw > 1e-4
            ax.semilogx(idw[keep], b["gmid"][keep], color=col[l], lw=1.2, label=f"L {l:g} um")
        ax.set_title(f"sg13_lv_{dev}", fontsize=10)
        ax.set_xlabel("ID/W (uA/um)")
        ax.grid(True, which="both", lw=0.3)
        ax.set_xlim(1e-4, 1e3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=7, ncol=2)
    vds = decks.CORNERS[corner][1] / 2
    fig.suptitle(f"gm/ID against ID/W, W = {w:g} um, |VDS| = {vds:.2f} V: {SRC}, "
                 f"corner {_corner_label(corner)}", fontsize=9)
    fig.tight_layout()
    return _save(fig, path)


def plot_idw(results, path, corner="typ", w=1.0, tag="full"):
    fig, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    col = _lcolors()
    for ax, dev in zip(axes, decks.DEVICES):
        for l in decks.LENGTHS_UM:
            res = results[decks.DcRun(dev, w, l, corner).name]
            b = res["bias"][tag]
            ax.semilogy(b["vgs"], b["id"] / w * 1e6, color=col[l], lw=1.2, label=f"L {l:g} um")
        ax.set_title(f"sg13_lv_{dev}" + (" (magnitudes)" if dev == "pmos" else ""), fontsize=10)
        ax.set_xlabel("|VGS| (V)")
        ax.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("ID/W (uA/um)")
    axes[0].legend(fontsize=7, ncol=2)
    vds = decks.CORNERS[corner][1]
    fig.suptitle(f"ID/W against VGS, W = {w:g} um, |VDS| = {vds:.2f} V: {SRC}, "
                 f"corner {_corner_label(corner)}", fontsize=9)
    fig.tight_layout()
    return _save(fig, path)


def plot_vth(results, path):
    fig, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    cmap = plt.get_cmap("tab10")
    for ax, dev in zip(axes, decks.DEVICES):
        for i, c in enumerate(decks.CORNERS):
            for w, ls in ((1.0, "-"), (0.15, "--")):
                v = [results[decks.DcRun(dev, w, l, c).name]["vth"][0] for l in decks.LENGTHS_UM]
                ax.semilogx(decks.LENGTHS_UM, v, ls, marker="o", ms=3, color=cmap(i), lw=1.1,
                            label=f"{_corner_label(c)}" if w == 1.0 else None)
        ax.set_title(f"sg13_lv_{dev}" + (" (|Vth|)" if dev == "pmos" else "")
                     + ": solid W 1 um, dashed W 0.15 um", fontsize=9)
        ax.set_xlabel("L (um)")
        ax.set_xticks(decks.LENGTHS_UM)
        ax.set_xticklabels([f"{l:g}" for l in decks.LENGTHS_UM], fontsize=7)
        ax.minorticks_off()
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("Vth (V)")
    axes[1].legend(fontsize=7)
    fig.suptitle(f"Vth against L (max-gm linear extrapolation, |VDS| = {decks.VDS_LIN * 1e3:g} mV): "
                 f"{SRC}, all five corners", fontsize=9)
    fig.tight_layout()
    return _save(fig, path)


def plot_fo4(results, path):
    corners = list(decks.CORNERS)
    d = [results[decks.Fo4Run(c).name]["delays"] for c in corners]
    x = np.arange(len(corners))
    fig, ax = plt.subplots(figsize=(8, 4))
    wbar = 0.27
    for k, (key, lab) in enumerate((("tp_rise", "output rise (tpLH)"), ("tp_fall", "output fall (tpHL)"),
                                    ("tp_avg", "average"))):
        vals = [e[key] * 1e12 for e in d]
        bars = ax.bar(x + (k - 1) * wbar, vals, wbar, label=lab)
        for b, v in zip(bars, vals):
            ax.text(b.get_x() + b.get_width() / 2, v, f"{v:.0f}", ha="center", va="bottom", fontsize=7)
    ax.set_xticks(x)
    ax.set_xticklabels([_corner_label(c).replace(" (", "\n(") for c in corners], fontsize=8)
    ax.set_ylabel("50%-50% delay (ps)")
    ax.legend(fontsize=8)
    ax.grid(True, axis="y", lw=0.3)
    ax.set_title(f"FO4 delay of an sg13g2_inv_1-sized inverter (L 0.13, Wn 0.74, Wp 1.12 um)\n{SRC}, "
                 "all five corners", fontsize=9)
    fig.tight_layout()
    return _save(fig, path)


def make_all(results, docs, version):
    docs = Path(docs)
    return [plot_gmid(results, docs / "tables_gmid.png"),
            plot_idw(results, docs / "tables_idw.png"),
            plot_vth(results, docs / "tables_vth.png"),
            plot_fo4(results, docs / "tables_fo4.png")]
