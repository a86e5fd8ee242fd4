* ============================================================================
* photoreceptor.spice    feedback logarithmic photoreceptor
* ============================================================================
* Thin devices: 0.29 um of diffusion beyond the gate (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)).

.subckt photoreceptor pd vpr vfb vb_pr vb_cas vdd vss

* ---------------------------------------------------------------- feedback
* W/L 20 keeps M_fb in weak inversion up to 1 uA; W near 3 um keeps its
* source junction, which leaks from pd, small.
xfb     vdd  vfb    pd   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------- amplifier
* long for gain and matching; its V_GS at I_pr sets pd near 0.45 V
xn      ncas pd     vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode removes the Miller capacitance of M_n from pd
xcas    vpr  vb_cas ncas vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same W and L as its bias diode, so it carries I_pr
xpr     vpr  vb_pr  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- compensation
* 32 fF Miller capacitor, larger than C_pd (21 fF), keeps the loop damped at
* 10 pA, where the pd pole is slowest.
* pd is the high-impedance side, so it takes the top plate (c0)
xcm     pd   vpr    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* 100 fF on vpr keeps the right-half-plane zero of C_m well above the unity
* frequency at 1 uA
xco     vpr  vss    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends photoreceptor
