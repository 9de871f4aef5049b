* sibtick_core - the whole frequency-locked loop (hand-written level above the leaf cells).
*
*   gen -> VBP VBT VCAS -> kdist -> IR (into R0: node VR), IC (steered by rc into C0: node VC)
*   int samples VC - VR on C_S in PHI_INT, moves it into C_INT in PHI_XFER -> VCTRL
*   v2i -> IVCO -> vco -> CK64 -> phase -> CLK_OUT and the switch phases
*
* The leaf cells come from their own netlists (xschem, and the synthesized phase logic).
* Estimated wire loads between the blocks, from a floorplan of about 150 x 120 um: the
* analog nets run 50-100 um (met2/met3 at ~0.1-0.2 fF/um); each switch phase runs to its switches.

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

* estimated wire loads
cw_vbp   VBP   VSS 15f
cw_vbt   VBT   VSS 15f
cw_vcas  VCAS  VSS 15f
cw_vr    VR    VSS 20f
cw_ic    IC    VSS 10f
cw_vc    VC    VSS 20f
cw_vctrl VCTRL VSS 10f
cw_ivco  IVCO  VSS 10f
cw_ck64  CK64  VSS 10f
cw_dsch  PHI_DSCH  VSS 15f
cw_ch    PHI_CH    VSS 10f
cw_chb   PHI_CHB   VSS 10f
cw_int   PHI_INT   VSS 10f
cw_intb  PHI_INTB  VSS 10f
cw_xfer  PHI_XFER  VSS 10f
cw_xferb PHI_XFERB VSS 10f
cw_out   CLK_OUT   VSS 15f
.ends sibtick_core
