* sibtick_wires - estimated wire loads of the nets between the leaf cells of sibtick_core.
*
* One place for them: spice/sibtick_core.spice loads its nets with these values, and every block
* bench loads the same nets that it has with the same values (cw_NET NET VSS {cw_NET}), so that no
* bench judges a block lighter than the loop drives it. They stand for the wires alone: the cells
* carry their own internal wire estimates, and a bench brings the next stage's devices (or a
* stand-in measured from them) itself.
*
* Estimate, from a floorplan of about 150 x 120 um: the analog nets run 50-100 um on met2/met3 at
* about 0.1-0.2 fF/um; each switch phase runs from sibtick_phase to its switches. A drawn core
* replaces these by its extracted loads; the charge window moves about 5 ps per fF on PHI_CHB (the
* design review, DR12), so the drawn phase wires must stay within these figures.

* Bias lines VBP, VBT, VCAS: no estimate. sibtick_gen and sibtick_kdist are drawn and abut, and
* every bench simulates their extracted netlists, which carry these wires (kdist's spines over its
* unit array are most of them).
* front end: VR (kdist's I_R, R0 of sibtick_rc, sibtick_int), IC (kdist's I_C to the steering of
* sibtick_rc), VC (sibtick_rc, sibtick_c0, sibtick_int)
.param cw_vr = 20f
.param cw_ic = 10f
.param cw_vc = 20f
* loop: VCTRL (sibtick_int to sibtick_v2i), IVCO (sibtick_v2i to sibtick_vco), CK64 (sibtick_vco to
* sibtick_phase)
.param cw_vctrl = 10f
.param cw_ivco = 10f
.param cw_ck64 = 10f
* outputs of sibtick_phase: PHI_DSCH to sibtick_rc and sibtick_c0; PHI_CH and PHI_CHB to the
* steering switches of sibtick_rc; PHI_INT, PHI_INTB, PHI_XFER, PHI_XFERB to sibtick_int; CLK_OUT
* to the pin
.param cw_dsch = 15f
.param cw_ch = 10f
.param cw_chb = 10f
.param cw_int = 10f
.param cw_intb = 10f
.param cw_xfer = 10f
.param cw_xferb = 10f
.param cw_out = 15f
