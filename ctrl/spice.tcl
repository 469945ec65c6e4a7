# Yosys (Tcl): a structural netlist on the IHP sg13g2 standard cells -> SPICE, by Yosys's own
# write_spice. Run by ctrl/write_spice.py:
#     yosys -c ctrl/spice.tcl -- KIT_CELLS.v NETLIST.v OUT.sp
# KIT_CELLS.v holds one blackbox a kit cell, its ports in the order of the kit's .subckt line without
# the supplies (written by ctrl/write_spice.py from the kit's SPICE file); write_spice writes every
# instance's nodes in that order.
yosys -import
lassign $argv kit_cells netlist out

read_verilog $kit_cells
read_verilog $netlist
# An unknown cell, or a port that its kit cell lacks, stops here.
hierarchy -check -auto-top
# Aliases (assign a = b) into one net, so that no jumper element is written.
opt_clean -purge
# A bus X[3:0] becomes the ports X0 ... X3, as the benches name them.
splitnets -ports -format {}
# Constants through the kit's tie cells, one a value and a module: the tie output drives gates only.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Supplies: VDD then VSS appended to every module's ports (the kit's .subckt lines end with them), and
# every instance's VDD and VSS joined to its parent's (add -global_input skips blackboxes, so they are
# opened for it).
select -set kit =A:blackbox
setattr -mod -unset blackbox @kit
add -global_input VDD 1 *
add -global_input VSS 1 *
setattr -mod -set blackbox 1 @kit
setattr -mod -unset top
check -assert

# Nets with internal names ($...) are written as numbers from 1; constants would be VDD and VSS.
write_spice -pos VDD -neg VSS $out
