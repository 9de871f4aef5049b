* sibtick_core - the whole frequency-locked loop (hand-written level above the leaf cells).
*
*   gen -> VBP VBT VCAS -> kdist -> IR (into R0: node VR), IC (steered by rc into C0: node VC)
*   int samples VC - VR on C_S in PHI_INT, moves it into C_INT in PHI_XFER -> VCTRL
*   v2i -> IVCO -> vco -> CK64 -> phase -> CLK_OUT and the switch phases
*
* The leaf cells come from their own netlists (xschem, and the synthesized phase logic).
* The estimated wire loads between the blocks are in spice/sibtick_wires.spice, which the block
* benches use too.

.include sibtick_wires.spice

.subckt sibtick_core VDD VSS EN TC1[4] TC1[3] TC1[2] TC1[1] TC1[0] TC2[2] TC2[1] TC2[0]
+ CODE[8] CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] CLK_OUT

xgen   VDD VSS TC2[2] TC2[1] TC2[0] VBP VBT VCAS sibtick_gen
xkdist VDD VSS EN VBP VBT VCAS TC1[4] TC1[3] TC1[2] TC1[1] TC1[0] VR IC IB_INT IB_V2I sibtick_kdist
xrc    VDD VSS VR IC VC PHI_DSCH PHI_CH PHI_CHB sibtick_rc
xc0    VC VSS VDD PHI_DSCH CODE[8] CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0]
+      sibtick_c0
xint   VDD VSS EN VR VC PHI_INT PHI_INTB PHI_XFER PHI_XFERB IB_INT VCTRL sibtick_int
xv2i   VDD VSS EN VCTRL IB_V2I IVCO sibtick_v2i
xvco   VDD VSS EN IVCO CK64 sibtick_vco
xphase VDD VSS CK64 EN CLK_OUT PHI_DSCH PHI_XFER PHI_XFERB PHI_CH PHI_CHB PHI_INT PHI_INTB
+      sibtick_phase

* estimated wire loads (spice/sibtick_wires.spice)
cw_vr     VR        VSS {cw_vr}
cw_ic     IC        VSS {cw_ic}
cw_vc     VC        VSS {cw_vc}
cw_vctrl  VCTRL     VSS {cw_vctrl}
cw_ivco   IVCO      VSS {cw_ivco}
cw_ck64   CK64      VSS {cw_ck64}
cw_dsch   PHI_DSCH  VSS {cw_dsch}
cw_ch     PHI_CH    VSS {cw_ch}
cw_chb    PHI_CHB   VSS {cw_chb}
cw_int    PHI_INT   VSS {cw_int}
cw_intb   PHI_INTB  VSS {cw_intb}
cw_xfer   PHI_XFER  VSS {cw_xfer}
cw_xferb  PHI_XFERB VSS {cw_xferb}
cw_out    CLK_OUT   VSS {cw_out}
.ends sibtick_core
