* ============================================================================
* front.spice    photoreceptor and preamplifier, drawn as one cell
* ============================================================================
* M_fb and M_mirr are placed side by side in one cell, so the photoreceptor
* and the preamplifier are drawn together. vfb is the gate of M_fb, joined to
* vpr one level up and opened only by the loop-gain testbench.

.subckt front pd vpr vfb vamp rst_mirr vb_pr vb_cas vb_mirr vdd vss
xphotoreceptor pd vpr vfb vb_pr vb_cas vdd vss   photoreceptor
xpreamp        vpr vamp rst_mirr vb_mirr vdd vss preamp
.ends front
