* ============================================================================
* preamp.spice    photocurrent mirror, diode stack and 3T-1C re-centring
* ============================================================================
* Thin devices: 0.29 um of diffusion beyond the gate (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)).

.subckt preamp vpr vamp rst_mirr vb_mirr vdd vss

* ---------------------------------------------------------------- 3T-1C re-centring
* 200 fF holds vmirr against the switch junction for 20 ms at 70 C and
* keeps the coupling loss from the M_mirr gate small
xcc     vpr   vmirr    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Minimum switch, so its charge step on vmirr stays near 1.5 mV by hand
* estimate (not simulated on its own). It sits in
* an isolated p-well tied to vb_mirr, so its junction on vmirr is at zero
* bias after each reset and leaks almost nothing (about 66 fA at 70 C with
* vmirr 0.1 V away, after a tenfold change of light).
xsw     vmirr rst_mirr vb_mirr vb_mirr sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* The p-well and deep n-well junctions of the switch sit on vb_mirr and vdd,
* which are driven, so they are left to the extraction. Drawn as diodes
* with 1.8 V across them, the kit's pw2dn model also upset the operating
* point here.

* ---------------------------------------------------------------- photocurrent mirror
* Same type as M_fb, so a step of vpr scales I_mirr by the photocurrent
* ratio. Same W and L as the reference diode in the bias block.
xmirr   pdrn  vmirr    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 pFET mirror, long for matching at 0.1 to 10 nA
xpd     pdrn  pdrn     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo     vamp  pdrn     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- diode stack
* Five lvt diodes on vss. Body effect compounds up the stack, so its gain
* over one diode is about 1 + n + n^2 + n^3 + n^4, 6.6 at tt; the preamp
* gain from vpr is 5.4 to 5.7. W/L 40 keeps the stack in weak inversion
* at the mirror current that the bias block sets.
xs5     vamp  vamp     s4    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs4     s4    s4       s3    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs3     s3    s3       s2    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2     s2    s2       s1    vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1     s1    s1       vss   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- wire loads
cw_vmirr vmirr vss 1f
cw_pdrn  pdrn  vss 1f
cw_vamp  vamp  vss 2f
.ends preamp
