"""Corners, geometries and the ngspice decks of make tables.

One deck a geometry and corner: w and l are written into the netlist, never changed by alterparam
inside .control (that gave wrong currents on this kit). Only the DC value of the drain source is
changed between sweeps (alter of a source value), and every sweep writes v(d) so the reader checks
that the drain sat where it was meant to.
"""
from dataclasses import dataclass
from pathlib import Path

from .ngspice import pdk_root

# The corners of the specification: name -> (kit corner section, VDD in V, temperature in C).
CORNERS = {
    "typ": ("mos_tt", 1.20, 25.0),
    "slow_cold": ("mos_ss", 1.08, -40.0),
    "fast_hot": ("mos_ff", 1.32, 125.0),
    "sf_cold": ("mos_sf", 1.08, -40.0),
    "fs_hot": ("mos_fs", 1.08, 125.0),
}

# Device name -> polarity: +1 nmos (source and bulk at 0, gate and drain positive); -1 pmos
# (source and bulk at 0, gate and drain negative, the same device biases as source and bulk at VDD).
DEVICES = {"nmos": ("sg13_lv_nmos", +1), "pmos": ("sg13_lv_pmos", -1)}

WIDTHS_UM = (1.0, 0.15)
LENGTHS_UM = (0.13, 0.18, 0.25, 0.5, 1.0, 2.0, 3.0, 5.0)

VGS_STEP = 0.010   # V, DC sweep step of VGS (0..VDD)
VDS_LIN = 0.050    # V, |VDS| of the Vth sweep (max-gm linear extrapolation)
DVDS = 0.010       # V, half step of the central difference for gds (VDS -/+ DVDS)

# Junction of a diffusion at a device's end, as the kit's standard cells draw it (cells/README.md).
DIFF_LEN_UM = 0.34


def junction(w_um):
    """ad (= as) in m^2 and pd (= ps) in m of an end diffusion W x 0.34 um."""
    return w_um * DIFF_LEN_UM * 1e-12, 2.0 * (w_um + DIFF_LEN_UM) * 1e-6


def model_lib(root=None):
    root = Path(root) if root else pdk_root()
    p = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return p


def device_line(inst, d, g, s, b, model, w_um, l_um, m=1):
    a, p = junction(w_um)
    return (f"{inst} {d} {g} {s} {b} {model} w={w_um:g}u l={l_um:g}u ng=1 "
            f"ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g} m={m}")


def vgs_points(vdd):
    """Number of points of the 0..VDD sweep in VGS_STEP steps (VDD is a whole number of steps)."""
    n = round(vdd / VGS_STEP)
    if abs(n * VGS_STEP - vdd) > 1e-9:
        raise ValueError(f"VDD {vdd} is not a whole number of {VGS_STEP} V steps")
    return n + 1


@dataclass(frozen=True)
class DcRun:
    """One geometry at one corner: the DC sweeps of the gm/ID, ID/W, gds, Vth and Ioff tables."""
    device: str
    w_um: float
    l_um: float
    corner: str

    @property
    def name(self):
        return f"{self.device}_w{self.w_um:g}_l{self.l_um:g}_{self.corner}"

    @property
    def vdd(self):
        return CORNERS[self.corner][1]

    def sweeps(self):
        """(output file, |VDS|) of each VGS sweep: the Vth sweep, then for |VDS| = VDD/2 and VDD the
        point itself and VDS -/+ DVDS for gds (VDD + 10 mV is inside the model's 1.5 V range)."""
        out = [("lin.raw", VDS_LIN)]
        for tag, v in (("half", self.vdd / 2), ("full", self.vdd)):
            out += [(f"{tag}.raw", v), (f"{tag}_m.raw", v - DVDS), (f"{tag}_p.raw", v + DVDS)]
        return out

    def deck(self, root=None):
        model, pol = DEVICES[self.device]
        section, vdd, temp = CORNERS[self.corner]
        lines = [
            f"* make tables: {self.device} W={self.w_um:g}u L={self.l_um:g}u at {self.corner} "
            f"({section}, VDD {vdd:.2f} V, {temp:g} C)",
            f"* source and bulk at 0; gate and drain {'positive' if pol > 0 else 'negative'}",
            f".lib {model_lib(root)} {section}",
            f".temp {temp:g}",
            # tight tolerances: gds is a difference of two currents 20 mV apart in VDS
            ".options reltol=1e-6 abstol=1e-14",
            f"Vd d 0 {pol * VDS_LIN:g}",
            "Vg g 0 0",
            device_line("XM", "d", "g", "0", "0", model, self.w_um, self.l_um),
            ".control",
            "set filetype=ascii",
        ]
        for fname, vds in self.sweeps():
            lines += [f"alter Vd dc={pol * vds:.6g}",
                      f"dc Vg 0 {pol * vdd:.6g} {pol * VGS_STEP:g}",
                      f"write {fname} v(g) v(d) i(vd)"]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


@dataclass(frozen=True)
class Fo4Run:
    """FO4 delay of an sg13g2_inv_1-sized inverter at one corner."""
    corner: str

    @property
    def name(self):
        return f"fo4_{self.corner}"

    @property
    def vdd(self):
        return CORNERS[self.corner][1]

    # inverter of the kit's sg13g2_inv_1: L 0.13 um, NMOS W 0.74 um, PMOS W 1.12 um
    L_UM = 0.13
    WN_UM = 0.74
    WP_UM = 1.12
    T_RISE = 100e-12   # s, input edge of the chain's first stage starts here (rising)
    T_FALL = 700e-12   # s, and here (falling)
    T_STOP = 1.4e-9    # s
    T_MAX_STEP = 1e-12  # s, so the crossings are interpolated between close points
    SRC_EDGE = 20e-12  # s, PWL edge into stage 1 only; the measured stage sees a real edge

    outputs = ("tran.raw",)

    def deck(self, root=None):
        section, vdd, temp = CORNERS[self.corner]
        t1, t2, e = self.T_RISE, self.T_FALL, self.SRC_EDGE
        lines = [
            f"* make tables: FO4 delay of an sg13g2_inv_1-sized inverter at {self.corner} "
            f"({section}, VDD {vdd:.2f} V, {temp:g} C)",
            "* Chain n0 -> S1 -> n1 -> S2 -> n2 -> S3 -> n3 -> S4 -> n4 -> one x4 inverter.",
            "* Each stage is one inverter driving four copies of itself: the next stage's inverter and",
            "* three side loads; each side load drives one x4 inverter (m=4), so that it switches as a",
            "* loaded gate and its Miller charge is that of the chain. S3 is measured: n2 -> n3.",
            "* The PWL edge drives S1 only; S3's input is the real FO4 edge of S2. No wire load.",
            f".lib {model_lib(root)} {section}",
            f".temp {temp:g}",
            f".param vdd={vdd:g}",
            ".subckt inv1 y a vdd vss",
            device_line("XN", "y", "a", "vss", "vss", "sg13_lv_nmos", self.WN_UM, self.L_UM),
            device_line("XP", "y", "a", "vdd", "vdd", "sg13_lv_pmos", self.WP_UM, self.L_UM),
            ".ends inv1",
            "* four copies of inv1 in one instance (no mismatch here, so m=4 is four copies)",
            ".subckt inv4 y a vdd vss",
            device_line("XN", "y", "a", "vss", "vss", "sg13_lv_nmos", self.WN_UM, self.L_UM, m=4),
            device_line("XP", "y", "a", "vdd", "vdd", "sg13_lv_pmos", self.WP_UM, self.L_UM, m=4),
            ".ends inv4",
            ".subckt stage y a vdd vss",
            "X0 y a vdd vss inv1",
            "X1 s1 y vdd vss inv1",
            "X2 s2 y vdd vss inv1",
            "X3 s3 y vdd vss inv1",
            "X4 t1 s1 vdd vss inv4",
            "X5 t2 s2 vdd vss inv4",
            "X6 t3 s3 vdd vss inv4",
            ".ends stage",
            "Vdd vdd 0 {vdd}",
            f"Vin n0 0 pwl(0 0 {t1:g} 0 {t1 + e:g} {{vdd}} {t2:g} {{vdd}} {t2 + e:g} 0)",
            "XS1 n1 n0 vdd 0 stage",
            "XS2 n2 n1 vdd 0 stage",
            "XS3 n3 n2 vdd 0 stage",
            "XS4 n4 n3 vdd 0 stage",
            "XL n5 n4 vdd 0 inv4",
            ".options method=gear reltol=1e-4",
            ".control",
            "set filetype=ascii",
            "save v(n2) v(n3)",
            f"tran {self.T_MAX_STEP:g} {self.T_STOP:g} 0 {self.T_MAX_STEP:g}",
            "write tran.raw v(n2) v(n3)",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)


def all_dc_runs(corners):
    return [DcRun(dev, w, l, c) for c in corners for dev in DEVICES for w in WIDTHS_UM for l in LENGTHS_UM]
