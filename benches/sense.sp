* sense: the input offset of one sense amplifier, and its latch's resolution time, over mismatch
* (rows sense_offset_sigma, sense_offset_sigma_slow, sense_offset_each, sense_offset_nominal;
* fault sense_miswire).
*
* One islant_sense (precharge, latch, Q latch) in the read phase of a cycle: precharge has ended
* (PRE_N high from a kit buffer), the bitlines stand at their levels, and SAE rises from the
* macro's own SAE path, islant_sae (islant_rlogic's trip inverter, write gating, buffers and SAE
* driver), fed by the replica bitline as it falls in a read (RWL_FAR from the kit's buffers, 100 ps
* PWL edge) and loaded as in the macro: this amplifier, the other 15 amplifiers' SAE-driven devices,
* the SAE wire (9 fF, as islant_periph). Q drives a sg13g2_dfrbpq_1 D pin and 20 fF of wire.
* Copies of the macro's loads stand in where whole blocks would cost 13 s a transient (about 820
* devices against 110 here; DESIGN_NOTES.md): each is described where it stands, and
* tests/test_sense.py holds each to the cell it copies.
*
* Each bitline is its column: the bitline wire (16 fF), its 16 cells' access devices (wordlines
* low, half of them holding 0 on each side), the write driver (WEN low), and a source through
* 20 kohm that sets its level. Why a resistor: the offset is the latch's own, the held split at
* which Q goes either way, so the level must stay put while the search moves it by 0.25 mV; a
* cell's current would keep the split growing through SAE's edge (that growth is the read bench's
* untracked share) and blur it into the offset. 20 kohm passes 5 uA at a 100 mV split, a cell's
* read current (3.5 to 12.4 uA over the corners, islant_footer's notes), so the source is no
* stiffer than a cell at DC; its time constant with the column (about 20 fF, 0.4 ns) is longer than
* SAE's edge (0.06 to 0.13 ns), so while the latch decides each bitline is its own capacitance, as
* in the macro. The bench starts settled: bitlines and latch nodes are preloaded (.ic) at the
* sources' levels, the Q latch and RBL at their states.
*
* The split s = V(BL) - V(BLB), positive for a 1 (BL high: Q = 1). A search in .control (one run,
* one mismatch sample, kept across alterparam and reset): s = 0 first; then in 4 mV steps in the
* direction that moves Q (up if Q read 0, down if it read 1) up to 100 mV, then 4 halvings of the
* last step, to 0.25 mV. One side stays at VDD, the other is VDD - |s|, as in a read. Every trial's
* split and Q at the end (3 ns) go into sense_trials.txt; then two runs at s = +70 mV and -70 mV
* (the least split that row 2 allows), each with Q preloaded to the other value so that Q must
* move, write their waveforms (sense_rise.txt, sense_fall.txt). benches/sense_offset.py prints
* offset_mv (the flip point: the midpoint of the last pair of trials that read differently),
* t_resolve_ns (SAE at VDD/2 to Q at VDD/2, the worse of the two runs) and their found flags.
.include ../cells/islant_sense.sp
.include ../cells/islant_wdrv.sp
.include ../cells/islant_rlogic.sp
.param vdd=1.2
.param dbl=0 dblb=0 qpre=0
.csparam vddc={vdd}
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
* --- the amplifier under test and its next stage
XSA bl blb pre_n sae q vddm 0 islant_sense
XQF qf 0 q vddc vddc 0 sg13g2_dfrbpq_1
XQW q 0 cparasitic c=20f
* --- its column: sources through 20 kohm, wire, the 16 cells' access devices (wordlines low), half
* of them holding 0 on each side, as one device of 8 cells' width for each state and side (drain
* junction shared with the mirrored cell: half a cell's each), the write driver (WEN low)
VSBL sbl 0 {vdd-dbl}
RSBL sbl bl 20k
VSBLB sblb 0 {vdd-dblb}
RSBLB sblb blb 20k
XCBL bl 0 cparasitic c=16f
XCBLB blb 0 cparasitic c=16f
XCL0 bl 0 0 0 sg13_lv_nmos w=1.2u l=3.0u ng=1 ad=2.04e-13 as=4.08e-13 pd=3.92e-6 ps=7.84e-6 m=1
XCL1 bl 0 vddm 0 sg13_lv_nmos w=1.2u l=3.0u ng=1 ad=2.04e-13 as=4.08e-13 pd=3.92e-6 ps=7.84e-6 m=1
XCLB0 blb 0 0 0 sg13_lv_nmos w=1.2u l=3.0u ng=1 ad=2.04e-13 as=4.08e-13 pd=3.92e-6 ps=7.84e-6 m=1
XCLB1 blb 0 vddm 0 sg13_lv_nmos w=1.2u l=3.0u ng=1 ad=2.04e-13 as=4.08e-13 pd=3.92e-6 ps=7.84e-6 m=1
XWD 0 0 bl blb vddm 0 islant_wdrv
* --- the SAE path: islant_sae itself (islant_rlogic's trip inverter, write gating, buffers, driver),
* WE low (a read), fed by the replica bitline as the replica column (islant_replica) builds it: its 8 forced cells'
* access devices (K_REP = 8, as one device of their width, gate on the far end of RWL), its 8 load cells'
* (gates low), its 16 fF wire and precharge device; their sources on VSS, where islant_footer holds
* VSSA within 11 mV in a read. RWL_FAR from the kit's buffers (100 ps PWL
* edge). TRIP carries the DONE logic's gate as islant_rlogic has it (XDDN1/XDDP1).
* tests/test_sense.py holds these copies to islant_replica's K_REP and islant_rlogic's sizes.
VS_rwl s_rwl 0 pwl(0 0 0.1n 0 0.2n {vdd})
XB_rwl0 rwl0 s_rwl vddc 0 sg13g2_buf_2
XB_rwl rwl_far rwl0 vddc 0 sg13g2_buf_2
XCRWF rwl_far 0 cparasitic c=5.4f
XRF rbl rwl_far 0 0 sg13_lv_nmos w=1.2u l=3.0u ng=1 ad=2.04e-13 as=4.08e-13 pd=3.92e-6 ps=7.84e-6 m=1
XRL rbl 0 0 0 sg13_lv_nmos w=1.2u l=3.0u ng=1 ad=2.04e-13 as=4.08e-13 pd=3.92e-6 ps=7.84e-6 m=1
XCRBL rbl 0 cparasitic c=16f
XRPC rbl pre_n vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-6 ps=1.68e-6 m=1
XSAE rbl 0 trip sae vddm 0 islant_sae
XDDN1 dd trip 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=1.7e-13 pd=2.68e-6 ps=1.34e-6 m=1
XDDP1 dd trip vddm vddm sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58e-6 ps=1.58e-6 m=1
VS_pre s_pre 0 {vdd}
XB_pre pre_n s_pre vddc 0 sg13g2_buf_2
* SAE's wire along the sense row (islant_periph)
XCSAE sae 0 cparasitic c=9f
* --- the other 15 sense amplifiers' SAE load: each gate that SAE drives in islant_sense, at 15
* times its width, its other terminals where they sit in a read: the isolation pair (bitline and
* latch node near VDD), the tail (its drain on the 15 latches' common nodes, about 5 fF each,
* falling from VDD - VTN), the SAE inputs of the two Q-latch NAND gates (series NMOS above a node
* near VSS, PMOS with both ends at VDD). tests/test_sense.py holds it to islant_sense.
XLIS1 vddm sae vddm vddm sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55e-12 as=2.55e-12 pd=25.2e-6 ps=25.2e-6 m=1
XLIS2 vddm sae vddm vddm sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55e-12 as=2.55e-12 pd=25.2e-6 ps=25.2e-6 m=1
XLTL tl sae 0 0 sg13_lv_nmos w=23.42475u l=0.13u ng=1 ad=3.98221e-12 as=7.96442e-12 pd=28.52475e-6 ps=57.0495e-6 m=1
XCTL tl 0 cparasitic c=75f
XLSN2 0 sae 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 ad=1.53e-12 as=3.06e-12 pd=14.1e-6 ps=28.2e-6 m=1
XLSP2 vddm sae vddm vddm sg13_lv_pmos w=6.75u l=0.13u ng=1 ad=2.295e-12 as=1.1475e-12 pd=23.7e-6 ps=11.85e-6 m=1
XLRN2 0 sae 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 ad=1.53e-12 as=3.06e-12 pd=14.1e-6 ps=28.2e-6 m=1
XLRP2 vddm sae vddm vddm sg13_lv_pmos w=6.75u l=0.13u ng=1 ad=2.295e-12 as=1.1475e-12 pd=23.7e-6 ps=11.85e-6 m=1
* --- preloads: the settled read phase
.ic v(bl)={vdd-dbl} v(blb)={vdd-dblb} v(xsa.sl)={vdd-dbl} v(xsa.slb)={vdd-dblb}
.ic v(xsa.qi)={vdd*qpre} v(xsa.qib)={vdd*(1-qpre)} v(rbl)={vdd} v(tl)={vdd-0.45}
* saved: only what the resolution runs write (the search reads Q alone); a netlist .save, so it holds
* through every reset
.save v(q) v(sae) v(bl) v(blb)
.control
set wr_singlescale
set wr_vecnames
let half = vddc/2
let ntmax = 40
let tr_s = vector(ntmax)*0
let tr_q = vector(ntmax)*0
let nt = 0
let qv = vector(1)
let qend = 0
let s = 0
let stp = 0.004
let dir = 0
let qfirst = 0
let nhalf = 0
let phase = 0
while phase < 3
  if s >= 0
    alterparam dbl = 0
    alterparam dblb = $&s
  else
    let ms = -s
    alterparam dbl = $&ms
    alterparam dblb = 0
  end
  alterparam qpre = 0
  reset
  tran 10p 3n
  let const.qv[0] = v(q)[length(time)-1]
  destroy all
  setplot const
  let tr_s[nt] = s
  let tr_q[nt] = qv
  let qend = qv
  let nt = nt + 1
  if qend > half
    let qb = 1
  else
    let qb = 0
  end
  if phase = 0
    * first trial at s = 0: step towards the side that moves Q
    let qfirst = qb
    let dir = 1 - 2*qb
    let phase = 1
    let s = dir*stp
  else
    if phase = 1
      if qb = qfirst
        let s = s + dir*stp
        if abs(s) > 0.1001
          * no flip within 100 mV: stop; the measurement reports it not found
          let phase = 3
        end
      else
        * flipped between s - dir*stp and s: halve the step back towards the last unflipped trial
        let phase = 2
        let stp = stp/2
        let s = s - dir*stp
      end
    else
      let nhalf = nhalf + 1
      let stp = stp/2
      if nhalf > 3
        let phase = 3
      else
        if qb = qfirst
          let s = s + dir*stp
        else
          let s = s - dir*stp
        end
      end
    end
  end
end
setplot new
let trial = vector(nt)
setscale trial
let split = const.tr_s[0,nt-1]
let q = const.tr_q[0,nt-1]
wrdata sense_trials.txt split q
* resolution at +-70 mV, Q preloaded to the other value
alterparam dbl = 0
alterparam dblb = 0.07
alterparam qpre = 0
reset
tran 10p 3n
wrdata sense_rise.txt v(sae) v(q) v(bl) v(blb)
destroy all
alterparam dbl = 0.07
alterparam dblb = 0
alterparam qpre = 1
reset
tran 10p 3n
wrdata sense_fall.txt v(sae) v(q) v(bl) v(blb)
.endc
.end
