"""The sizer's limits and constants, each in one place with its source, and the two derived figures:
the read margin and the macro's energy a cycle.

Objective: read access of the column deck at ss 1.08 V 125 C, from WLEN crossing VDD/2 at the word-
line driver's NAND3 input to Q within 10% of its rail, the worse of the two reads (a Q rise and a Q
fall). The controller and the decoder's predecode are not sized here, so the objective starts at
the word-line driver's input edge.
"""
import math

# --- strong constraints (design review R13; architecture, budgets) ------------------------------
SPLIT_MIN_MV = 95.0         # the split's target band at SAE, inside the 70 to 250 mV limit
SPLIT_MAX_MV = 190.0
SPLIT_CORNERS = ("sf_m40", "sf_125", "fs_m40", "fs_125")   # sf_cold and fs_hot, each at both ends
MARGIN_SIGMAS = 4.0         # read margin: least split over SPLIT_CORNERS minus 4 sigma of offset

# The latch's offset sigma, scaled by Pelgrom (sigma ~ 1/sqrt(W L) of the latch pair) from one
# measured point. SOURCE: the sense bench (benches/sense.sp, rows sense_offset_sigma and
# sense_offset_sigma_slow), 20 fixed-seed mismatch samples on the first cut's latch, W 1.0 um,
# L 0.2 um: sigma 16.2 mV at typ and 16.6 mV at ss 1.08 V -40 C (signoff sim of bench sense;
# DESIGN_NOTES.md, "SAE path, sense offset and the read bench's cost"). The larger is used, so that
# the strong constraint below holds both rows. The first two runs of make size used a 10 mV
# placeholder here, before the bench had reported.
SENSE_SIGMA_MV = 16.6
SENSE_SIGMA_W_UM = 1.0
SENSE_SIGMA_L_UM = 0.2
LATCH_L_UM = 0.2            # the latch pair's length, which the sizer keeps (islant_sense XLN1 XLN2)
# The project's own row on the sense amplifier (issue 6, part 3; architecture, budgets: "sense offset
# sigma at most 12 mV (untrimmed)"): its sigma at typ at most 12 mV. A strong constraint here, on the
# sigma scaled from the constant above, since the margin alone lets the latch shrink to 24 mV of
# sigma on a 95 mV split (DESIGN_NOTES.md, "Sizer: the optimum sat on the latch's least width").
SIGMA_MAX_MV = 12.0

# --- normal constraint: energy a cycle at typ (architecture, budgets: 0.3 mA at 100 MHz) ----------
ENERGY_MAX_PJ = 3.6
# The rest of the macro, from the power bench: 0.195 mA at 100 MHz and 1.2 V in the first cut is
# 0.195e-3 * 1.2 / 100e6 = 2.34 pJ a cycle (row supply_current, CI run of 93d1afe, runs/signoff-ci.md,
# reads and writes alternating, macro supply only, schematic).
POWER_BENCH_PJ = 0.19459e-3 * 1.2 / 100e6 * 1e12
COLUMNS = 16

ALPHA = 0.05                # a strong constraint's acquisition is zero where its probability is under
                            # this (Tugui et al., "Efficient Optimization Methodology for CT Functions
                            # Based on a Modified Bayesian Kriging Approach", ICECS 2012, section III.C)


def sigma_mv(w_latch_um, l_um=LATCH_L_UM):
    """The latch's offset sigma at width w_latch_um (Pelgrom: A / sqrt(W L))."""
    if w_latch_um <= 0 or l_um <= 0:
        raise ValueError("the latch's W and L are positive")
    return SENSE_SIGMA_MV * math.sqrt(SENSE_SIGMA_W_UM * SENSE_SIGMA_L_UM / (w_latch_um * l_um))


def margin_mv(splits_mv, w_latch_um):
    """Read margin: the least split over the split corners minus 4 sigma of the latch's offset."""
    missing = [c for c in SPLIT_CORNERS if c not in splits_mv]
    if missing:
        raise KeyError(f"no split at {missing}")
    return min(splits_mv[c] for c in SPLIT_CORNERS) - MARGIN_SIGMAS * sigma_mv(w_latch_um)


def model_energy_pj(e_column_pj, e_replica_pj, e_timing_pj):
    """The part of the macro's energy a cycle that the column deck simulates, scaled to the macro:
    16 columns (each the deck's column supply: 16 cells, a sense amplifier, a write driver), the
    replica column with its logic and SAE driver (which charges all 16 sense amplifiers' SAE gates),
    and the timing block (which drives all 16 columns' PRE_N and WEN gates and 17 WLEN inputs)."""
    return COLUMNS * e_column_pj + e_replica_pj + e_timing_pj


def macro_energy_pj(model_pj, model_first_cut_pj):
    """E(x) = E_rest + E_model(x), with E_rest = 2.34 pJ - E_model(first cut): the power bench's
    first-cut figure for the whole macro, less the part this deck simulates at the first cut, is
    the rest of the macro (decoder, word lines, controller-side pins), held constant."""
    return POWER_BENCH_PJ - model_first_cut_pj + model_pj
