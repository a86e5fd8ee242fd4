* ============================================================================
* preamp.spice    photocurrent mirror, diode stack and 3T-1C re-centring
* ============================================================================
* Thin devices: 0.29 um of diffusion beyond the gate (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)).

.subckt preamp vpr vamp rst_mirr vb_mirr vdd vss

* ---------------------------------------------------------------- 3T-1C re-centring
* 200 fF holds vmirr against the switch junction for 20 ms at 70 C and
* keeps the coupling loss from the M_mirr gate small. vmirr floats, so it
* takes the top plate (c0).
xcc     vmirr vpr      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Minimum switch, for the least charge and junction on vmirr. It sits in
* an isolated p-well tied to vb_mirr, so its junction on vmirr is at zero
* bias after each reset and leaks almost nothing (about 66 fA at 70 C with
* vmirr 0.1 V away, after a tenfold change of light).
xsw     vmirr rst_mirr vb_mirr vb_mirr sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* The p-well and deep n-well junctions of the switch sit on vb_mirr and vdd,
* which are driven, so they are left to the extraction. Drawn as diodes
* with 1.8 V across them, the kit's pw2dn model also upset the operating
* point here.

* ---------------------------------------------------------------- injection compensation
* The falling rst_mirr leaves about 3 mV of switch charge on vmirr at
* ff_hot, which the zero-bias junction then drains back towards vb_mirr over
* about 0.2 s: a slow ON signal that fired a leak event every 0.2 s at 70 C.
* The inverted gate signal couples the opposite charge back through the
* gate overlap of a device whose gate is vmirr, so no junction is added to
* vmirr. W = 0.48 um leaves 0.2 to 1.1 mV on the extracted core after a
* real rst_mirr pulse (preamp_range, every corner). Its diffusion sits in
* the substrate: in the switch's p-well it was forward biased during reset
* and pulled vb_mirr down at 70 C.
xinvn   rst_mirr_b rst_mirr vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp   rst_mirr_b rst_mirr vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcomp   rst_mirr_b vmirr rst_mirr_b vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
+ ad=0.14 as=0.14 pd=1.54 ps=1.54

* ---------------------------------------------------------------- photocurrent mirror
* Same type as M_fb, so a step of vpr scales I_mirr by the photocurrent
* ratio. Same W and L as the reference diode in the bias block.
xmirr   pdrn  vmirr    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 pFET mirror. Its current error reaches vamp multiplied by the stack's
* 0.28 V per e-fold, so it is 16 um2 a device, about 10 mV at one sigma by
* hand estimate.
xpd     pdrn  pdrn     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo     vamp  pdrn     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- diode stack
* Six lvt diodes on vss. Body effect compounds up the stack, so its gain
* over one diode is about 1 + n + ... + n^5; the preamp gain from vpr is
* 7.1 to 7.5 (five diodes gave 5.4 to 5.7). W/L 40 keeps the stack in weak
* inversion at the mirror current that the bias block sets.
xs6     vamp  vamp     s5    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs5     s5    s5       s4    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs4     s4    s4       s3    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs3     s3    s3       s2    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2     s2    s2       s1    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1     s1    s1       vss   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends preamp
