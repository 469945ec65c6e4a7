"""The sizer's variables, their ranges and the reason for each, and the map between the unit cube
(where the Latin hypercube and the Kriging work) and sizes.

Figures quoted in the reasons: the tables are build/tables/idw_*.csv (make tables, schematic
devices); the first cut's figures are the CI run of 93d1afe (runs/signoff-ci.md, schematic).
"""
from dataclasses import dataclass

import numpy as np

from . import figures as F


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    first_cut: float
    unit: str
    integer: bool
    sets: str           # what it sets in cells/
    reason: str         # why this range

    def value(self, u):
        """u in [0, 1] -> a size; an integer variable takes equal bins of u, one a value."""
        u = float(np.clip(u, 0.0, 1.0))
        if self.integer:
            n = int(round(self.high - self.low)) + 1
            return int(self.low + min(int(u * n), n - 1))
        return self.low + u * (self.high - self.low)

    def unit_of(self, value):
        """A size -> its place in [0, 1] (an integer at the centre of its bin's scale, (k - low) / span)."""
        return (float(value) - self.low) / (self.high - self.low)

    def snap(self, u):
        """u moved to the nearest point the variable can take (for the Kriging's inputs)."""
        return self.unit_of(self.value(u)) if self.integer else float(np.clip(u, 0.0, 1.0))


VARIABLES = (
    Variable(
        "k_rep", 6, 16, 10, "cells", True,
        "islant_replica: XF0..XF(k-1) forced (gate on RWL), XL(k)..XL15 loads (gate on VSS)",
        "16 is every cell of the replica column. The split's tracked term goes as 1/K_REP: the first "
        "cut's K_REP 10 gave 117 to 207 mV over the corners, so below 6 (x10/6: 195 to 345 mV) every "
        "corner is above 190 mV, and 16 (x10/16: 73 to 129 mV) is below 95 mV at sf."),
    Variable(
        "w_latch_um", 0.4, 3.0, 1.0, "um", False,
        "islant_sense: XLN1 XLN2 at W, their loads XLP1 XLP2 at W x (first cut's 0.5/1.0) (L 0.2 kept)",
        "Offset sigma goes as 1/sqrt(W L) (Pelgrom, from the sense bench's "
        f"{F.SENSE_SIGMA_MV:g} mV at W {F.SENSE_SIGMA_W_UM:g} um, sizer/figures.py): the sigma constraint "
        f"(at most {F.SIGMA_MAX_MV:g} mV) then needs W of at least "
        f"{F.SENSE_SIGMA_W_UM * (F.SENSE_SIGMA_MV / F.SIGMA_MAX_MV) ** 2:.2f} um. The range reaches below "
        "that (to 0.4 um, where the loads at half are 0.2 um, above the kit's 0.15 um) so that another "
        "measured sigma moves the edge without a new range, and stops at 3.0 um, where the pair's "
        "gates and junctions (about 3 fF/um) are twice the 4 fF that the isolation devices were sized "
        "to pass (islant_sense)."),
    Variable(
        "w_tail_um", 0.5, 4.0, 1.5, "um", False,
        "islant_sense: XTL (L 0.13)",
        "The tail carries both latch devices' current: at 0.5 um (about 200 uA at typ, 400 uA/um "
        "nmos L 0.13 in idw_typ.csv) it is half a first-cut latch device and starves the latch; "
        "at 4.0 um the 16 tails' gates (about 2 fF/um, 130 fF) alone exceed the first cut's whole "
        "SAE load (about 100 fF, islant_rlogic), which the SAE driver must then charge."),
    Variable(
        "w_sae_p_um", 4.0, 28.0, 4.48, "um", False,
        "islant_rlogic: the last stage driving SAE (XDP, XDN of islant_sae as found), PMOS at W (ng "
        "kept), NMOS at W x its ratio as found (4/14, a stage skewed high since SAE's rise fires the "
        "sense amplifiers)",
        "SAE carries about 140 fF (16 sense amplifiers' 74 um of gate, islant_sae's note, and 9 fF of "
        "wire). With the stage before it fixed (XB2, NMOS 2.4 um, sized for a 14 um PMOS), 4 um puts an "
        "effort near 20 on the last stage, several FO4 (70 ps at typ, fo4_typ.csv) of untracked "
        "delay, and 28 um (its NMOS 8 um, 36 um of input) an effort near 10 on XB2: the optimum lies "
        "between. Fingers stay above the kit's 0.15 um."),
    Variable(
        "w_wdrv_um", 0.3, 3.0, 1.0, "um", False,
        "islant_wdrv: XB1 XB2 XC1 XC2 at W (L 0.13)",
        "A stack of two 0.3 um devices gives about 45 uA at typ (60 uA/um a stack from 400 uA/um "
        "nmos, idw_typ.csv), still six times the cell's 7.4 uA access current, and pulls 20 fF "
        "from 1.2 V in about 0.5 ns, inside the far cell's 0.93 to 2.0 ns flip; at 3.0 um the "
        "enable device's drain junction on each bitline (about 1 fF/um) adds some 15% to the "
        "bitline's 20 fF and slows every read."),
)

NAMES = tuple(v.name for v in VARIABLES)
DIM = len(VARIABLES)


def point(u):
    """Unit-cube coordinates -> {name: size}."""
    u = np.asarray(u, dtype=float)
    if u.shape != (DIM,):
        raise ValueError(f"a point has {DIM} coordinates, not {u.shape}")
    return {v.name: v.value(x) for v, x in zip(VARIABLES, u)}


def unit(sizes):
    """{name: size} -> unit-cube coordinates."""
    return np.array([VARIABLES[i].unit_of(sizes[n]) for i, n in enumerate(NAMES)])


def snap(u):
    """Unit coordinates moved onto the values the variables can take (integers on their grid)."""
    return np.array([v.snap(x) for v, x in zip(VARIABLES, np.asarray(u, dtype=float))])


def first_cut():
    """The brief's first cut (cells of 93d1afe): K_REP 10, latch 1.0, tail 1.5, SAE driver P 4.48
    (N 2.96), write driver 1.0 um."""
    return {v.name: v.first_cut for v in VARIABLES}


def sizes_of(texts):
    """The variables' values in a set of cells (as read from cells/): the point 'as found'."""
    from . import cells as C
    _, _, p = C.sae_driver(texts["islant_rlogic"])
    return {"k_rep": C.k_rep(texts["islant_replica"]),
            "w_latch_um": C.width(texts["islant_sense"], "islant_sense", "XLN1"),
            "w_tail_um": C.width(texts["islant_sense"], "islant_sense", "XTL"),
            "w_sae_p_um": p.um("w"),
            "w_wdrv_um": C.width(texts["islant_wdrv"], "islant_wdrv", "XB1")}
