* ============================================================================
* bias.spice    bench currents to pixel bias voltages
* ============================================================================
* Each bench current flows into its pin and a diode-connected nFET. The
* bias lines are copies of it, so no pin doubles as a line. stack (the
* replica stack) and sense (the error amplifier's input) are tied outside,
* so that a testbench can open the servo loop at a gate.

.subckt bias ipr isf idiff ion ioff irefr imirr vb_pr vb_cas vb_sf vb_diff
+ vb_rst vb_on vb_off vb_refr vb_mirr vdd vddp vss stack sense

* ---------------------------------------------------------------- photoreceptor
* input diode and copy long, so the copy tracks within a few percent
xpri    ipr    ipr    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xprc    vb_pr  ipr    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same type and length as M_pr
xpro    vb_pr  vb_pr  vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=4
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* cascode gate: a copy of I_pr into a diode 64 times weaker than M_cas,
* so M_n keeps about 4 U_T of drain voltage
xcasp   vb_cas vb_pr  vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=4
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xcasn   vb_cas vb_cas vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=8
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---------------------------------------------------------------- buffer
* thick devices throughout because I_sf goes down to 2 pA
xsfi    isf    isf    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfc    sfp    isf    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfp    sfp    sfp    vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfq    vb_sf  sfp    vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same type and length as the buffer tail
xsfo    vb_sf  vb_sf  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- change amplifier
* same input diode and copy as the photoreceptor branch; the pFET diode
* has the W and L of the amplifier's load
xdfi    idiff  idiff  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfc    vb_diff idiff vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfo    vb_diff vb_diff vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
* reset level: a copy of I_diff into a diode equal to the amplifier
* device, for the p-well of the reset switch
xrsp    vb_rst vb_diff vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xrsn    vb_rst vb_rst vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- comparators
* pFET diodes with the W and L of the comparator loads
xoni    ion    ion    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xonc    vb_on  ion    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xono    vb_on  vb_on  vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xofi    ioff   ioff   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xofc    vb_off ioff   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xofo    vb_off vb_off vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---------------------------------------------------------------- refractory
* thick and long: the refractory current falls below 1 pA at slow settings,
* and the copies must match so the refractory time spreads little
xrfi    irefr  irefr  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3
xrfc    vb_refr irefr vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3
* same device as the pixel's refractory chargers
xrfo    vb_refr vb_refr vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------- preamp mirror servo
* A common V_GS shift of the stack reaches vamp multiplied by the stack
* gain, about 1 V from ss_cold to ff_hot at a fixed current. The servo
* instead sets I_mirr so that a replica stack sits at vtarget, and vb_mirr
* is the gate of a diode that carries the same I_mirr.
* imirr biases the target and the error amplifier only
xmri    imirr  imirr  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrc    mrp    imirr  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp    mrp    mrp    vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* target: a thick diode like the buffer input over a thin diode, so vamp
* stays near 0.3 V above the lowest input that the buffer follows
xtgp    vtarget mrp   vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgh    vtarget vtarget tgl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xtgl    tgl    tgl    vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* error amplifier: out rises with stack above target. Its tail is a
* sixteenth of imirr, which with the 6 pF below keeps 55 degrees of margin
* at ss_cold, where the replica stack is slowest. The input pair and its
* load are large, because their offset moves every pixel's centre.
xeat    eat    imirr  eats vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xeat2   eats   imirr  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xea1    eam    sense  eat  vss  sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xea2    vgm    vtarget eat vss  sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xea3    eam    eam    vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xea4    vgm    eam    vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, on vddp so that vgm follows a supply ramp
xcomp   vddp   vgm    sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* replica of the pixel's pFET mirror output and diode stack, device for
* device, so that the pixel's stack re-centres at the target; the replica
* and reference pFETs are the pixel's 16 um2 devices, because their
* mismatch moves every pixel's centre by 0.28 V per e-fold of current
xrpo    stack  vgm    vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs6    stack  stack  rs5  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs5    rs5    rs5    rs4  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs4    rs4    rs4    rs3  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs3    rs3    rs3    rs2  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs2    rs2    rs2    rs1  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs1    rs1    rs1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference diode: same W and L as M_mirr
xmrq    vb_mirr vgm   vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmro    vb_mirr vb_mirr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
