* islant_core: the block that is drawn (layout/core.py): the 16 x 16 array and the replica column
* beside column 15 (architecture: islant_core; issue 7's partition): the replica's forced and load
* cells, the dummy row on RWL and RBL's wire; and the write replica (islant_wreplica) beside it, two
* bitline pairs of a real column's cells, whose storage-node taps WQB1 and WQB2 leave the core for
* islant_rlogic. The replica's logic (RBL precharge, trip, SAE driver,
* write gating, DONE, the write replica's drivers) is islant_rlogic, in the periphery. No estimated wire loads:
* signoff simulates this block's extraction (parasitics "c"). VSSA is the array's and the replica
* cells' switched ground (islant_footer, in islant_periph, switches it); VSS the bodies and the
* substrate (R17). RWL enters from its driver in the decoder; the timing block takes it at the
* replica column's end (RWL_FAR in islant_periph, the same drawn net).
.include islant_array.sp
.include islant_replica.sp
.include islant_wreplica.sp
.subckt islant_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSSA VSS islant_array
XREP RWL RBL VDD VSSA VSS islant_replica
XWREP RWL WBL1 WBLB1 WQB1 WBL2 WBLB2 WQB2 VDD VSSA VSS islant_wreplica
.ends islant_core
