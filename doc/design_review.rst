Design review of the plan: second round
=======================================

Cases found by reading the plan and the specification a second time (nothing was simulated for
them). Each case that held for the plan is entered here, with what the project does about it. The
first round (R1 to R15) is in docs/review.md.

Case 1: the read and write rows never simulate the extracted core
-----------------------------------------------------------------

The rows read_access, bitline_split, bitline_split_mismatch and write_readback run on the critical
deck (benches/islant_crit.sp): separate cells for the critical row and column, the replica, and one
15x-wide load for the rest of each bitline. The plan attaches the extraction to islant_core only,
which that deck does not instantiate, so wiring that made the real bitlines heavier than the
estimate (and RBL not) would lower the split and move the access and write times while these rows
kept printing schematic figures. core_split sees the extraction, but only the split, at five
corners, without the other temperature or mismatch.

Held for the plan. Not built yet: nothing is drawn. The rule is in the critical deck's description:
once islant_core is drawn and extracted, the critical deck is generated from the extracted core
(critical row, critical column and replica with their parasitics; the other cells replaced by
loads taken from the same extraction), and the four rows run on it. It stands in signoff/pending
as crit_deck_extracted.

Case 2: the low-supply bench opened the self-timing loop that ends the sense pulse
----------------------------------------------------------------------------------

In the product DONE clears GO, the wordline closes, precharge restores RBL and SAE falls, closing
the Q latch. A lowv bench with no controller sets GO's fall from a source: a mismatch sample whose
latch needs longer than the loop's SAE pulse would resolve under the bench's longer SAE, and be
counted right, while the product closed its latch on unresolved data.

Held for the plan. Fixed: benches/lowv.sp drives GO from the controller's own GO flop and clear
logic (islant_go, the kit-cell transistors that Yosys maps from rtl/islant_ctrl.sv, at the same
supply), with DONE connected, so the loop closes as in the product. benches/measure.py lowv prints
q_before_sae_fall_ns, the least time by which a Q edge comes before its SAE falls, and the
project's own row lowv_q_before_sae_fall (signoff/islant.toml) holds it at 0 ns or more in all 20
mismatch runs at 1.0 V, at -40 and 125 C, on the runs of row low_supply_checkerboard.
