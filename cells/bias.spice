* ============================================================================
* bias.spice    shared bias generator with buffered line diodes
* ============================================================================
* Every line that the array shares is a buffered diode. A follower drives
* the line, and a replica of the pixel's device, whose gate is the line,
* takes the bias current at the follower's input, so the loop sets the
* line where the replica carries that current and the follower's offset
* only moves the replica's drain. Lines of pFET gates are built on vdd, so
* that the pixel's pFET currents follow vdd. stack (the replica stack) and
* sense (the error amplifier's input) are tied outside, so that a testbench
* can open the servo loop at a gate.

.subckt bias ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf
+ vb_diff vb_rst vb_on vb_off vb_refr vb_mirr vdd vddp vss stack sense

* ---------------------------------------------------------------- follower bias
* ibuf is the gate of every nFET tail, tp of every pFET tail; the tails have
* the W and L of these devices, so each carries ibuf per unit
xbfi    ibuf   ibuf   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xbfc    tp     ibuf   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xbfp    tp     tp     vddp vddp sky130_fd_pr__pfet_01v8 w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- input diodes
* long devices, so that each line's copy tracks within a few percent
xpri    ipr    ipr    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xsfi    isf    isf    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xdfi    idiff  idiff  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xoni    ion    ion    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xofi    ioff   ioff   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfi    irefr  irefr  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------- lines
* x (replica drain) and in (follower input) are one node here; the loop
* gain testbench opens them
xpr     ipr     xpr  xpr  vb_pr   ibuf vdd  vss  pr_line
xcas    vb_pr   xcas xcas vb_cas  tp   vdd  vddp vss cas_line
xsf     isf     xsf  xsf  vb_sf   tp   vddp vss  sf_line
xdiff   idiff   xdf  xdf  vb_diff ibuf vdd  vss  diff_line
xrst    vb_diff xrs  xrs  vb_rst  tp   vdd  vddp vss rst_line
xon     ion     xon  xon  vb_on   ibuf vdd  vss  on_line
xoff    ioff    xof  xof  vb_off  ibuf vdd  vss  off_line
xrefr   irefr   xrf  xrf  vb_refr ibuf vdd  vss  refr_line
xmirr   vgm     xmr  xmr  vb_mirr tp   vddp vss  mirr_line

* ---------------------------------------------------------------- preamp mirror servo
* A common V_GS shift of the stack reaches vamp multiplied by the stack
* gain, about 1 V from ss_cold to ff_hot at a fixed current. The servo
* instead sets I_mirr so that a replica stack sits at vtarget, and vb_mirr
* makes a replica of M_mirr carry the same I_mirr.
* imirr biases the target and the error amplifier only
xmri    imirr  imirr  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrc    mrp    imirr  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp    mrp    mrp    vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* target: a thick diode like the buffer input over a thin diode, so vamp
* stays near 0.3 V above the lowest input that the buffer follows. The thin
* diode is 3 um wide: the replica of M_mirr now sits at M_mirr's own drain
* voltage, which took vamp's centre 42 mV lower, and the narrower diode
* gives that back to the margin below the centre at ff_hot.
xtgp    vtarget mrp   vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgh    vtarget vtarget tgl vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xtgl    tgl    tgl    vss  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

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
.ends bias

* ============================================================================
* lines
* ============================================================================
* Each line holds the copy of its bias current (gate g), the replica whose
* drain is x, the compensation on x and the follower from in to the line.
* The compensation sets the loop's dominant pole on x: about twice the
* line's array load times the replica's gm over the follower's gm. Each
* value was sized for at least 53 degrees at the worst corner with the
* array on the line (line_loop, ff_cold); a first cut with smaller
* capacitors and 1 uA tails gave 17 to 44 degrees at tt.

* ---------------------------------------------------------------- photoreceptor
.subckt pr_line g x in line tn vdd vss
xcopy   x      g      vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of M_pr
xrep    x      line   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* on vdd, so that x, and the line behind it, follow a step of vdd
xcx     x      vdd    sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xbuf    in     line   tn   vdd  vss  line_buffer_p tails=2
.ends pr_line

* cascode gate: a copy of I_pr into a diode 64 times weaker than M_cas,
* so M_n keeps about 4 U_T of drain voltage
.subckt cas_line g x in line tp vdd vddp vss
xcopy   x      g      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xrep    x      line   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=8
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
xcx     x      vss    sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xbuf    in     line   tp   vddp vss  line_buffer_n tails=2
.ends cas_line

* ---------------------------------------------------------------- buffer
* Thick devices throughout, because I_sf goes down to 2 pA. The copy is
* turned round by a pFET diode, since the replica sinks.
.subckt sf_line g x in line tp vddp vss
xcopy   sfp    g      vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xturn   sfp    sfp    vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xsrc    x      sfp    vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* replica of the buffer tail
xrep    x      line   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* Tied to vddp, x starts high at power-up, so the replica starts on and
* pulls x down instead of waiting for I_sf to charge it.
xcx     x      vddp   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbuf    in     line   tp   vddp vss  line_buffer_n tails=2
.ends sf_line

* ---------------------------------------------------------------- change amplifier
.subckt diff_line g x in line tn vdd vss
xcopy   x      g      vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of the amplifier's load
xrep    x      line   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xcx     x      vdd    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbuf    in     line   tn   vdd  vss  line_buffer_p tails=2
.ends diff_line

* Reset level: a copy of I_diff into a replica of the amplifier device, for
* the p-wells of the reset switches. With most of the array just short of
* its ON trip at 70 C, the switches' vdiff junctions are forward biased and
* draw about 9 nA from this line, which the follower supplies.
.subckt rst_line g x in line tp vdd vddp vss
xcopy   x      g      vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xrep    x      line   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx     x      vss    sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xbuf    in     line   tp   vddp vss  line_buffer_n tails=2
.ends rst_line

* ---------------------------------------------------------------- comparators
.subckt on_line g x in line tn vdd vss
xcopy   x      g      vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of the ON comparator's load
xrep    x      line   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xcx     x      vdd    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbuf    in     line   tn   vdd  vss  line_buffer_p tails=2
.ends on_line

.subckt off_line g x in line tn vdd vss
xcopy   x      g      vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of the OFF comparator's load
xrep    x      line   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
xcx     x      vdd    sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xbuf    in     line   tn   vdd  vss  line_buffer_p tails=2
.ends off_line

* ---------------------------------------------------------------- refractory
* Thick and long: the refractory current falls below 1 pA at slow settings.
* x is tied to vss, so that it starts low and the replica starts on.
.subckt refr_line g x in line tn vdd vss
xcopy   x      g      vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3
* replica of the pixel's refractory chargers
xrep    x      line   vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3
xcx     x      vss    sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xbuf    in     line   tn   vdd  vss  line_buffer_p tails=2
.ends refr_line

* ---------------------------------------------------------------- preamp reference
* I_mirr from the servo into a replica of M_mirr. Every pixel's coupling
* capacitor joins this line while rst_mirr is asserted, so after a global
* change of light the line takes 16 383 x 200 fF at once. The flipped
* follower sinks that charge in microseconds; a slower follower leaves the
* line high long enough for the replica to pull x far down, and x then
* recovers only at I_mirr.
.subckt mirr_line g x in line tp vddp vss
xcopy   x      g      vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep    x      line   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcx     x      vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbuf    in     line   tp   vddp vss  line_buffer_f
.ends mirr_line

* ============================================================================
* followers
* ============================================================================

* ---------------------------------------------------------------- nFET input
* Unity follower for lines that sit high (pFET gates), at two ibuf units.
* lvt inputs leave the tail in saturation with vb_pr at 0.63 V (ss_cold);
* W/L 4 gives about 20 uS at 1 uA a side, and the short loads keep the
* mirror pole far above the loop's few kHz.
.subckt line_buffer_p in line tn vdd vss tails=1
xin     mir    in     tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb     line   line   tail vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xld     mir    mir    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo     line   mir    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail   tail   tn     vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 m={tails}
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* keeps the follower's own loop stable when the line carries one pixel
xcl     line   vdd    sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends line_buffer_p

* ---------------------------------------------------------------- pFET input
* Unity follower for lines that sit low (nFET gates and wells). lvt inputs
* leave the tail in saturation with vb_cas at 0.61 V and vddp at 1.62 V
* (ss_cold); sizes as the nFET-input follower.
.subckt line_buffer_n in line tp vdd vss tails=1
xin     mir    in     tail vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb     line   line   tail vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xld     mir    mir    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo     line   mir    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail   tail   tp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 m={tails}
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl     line   vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends line_buffer_n

* ---------------------------------------------------------------- flipped follower
* The line sits one V_GS below in. The shunt device sinks whatever charge
* lifts the line, and the follower sources up to its 40 uA bias. While the
* line is pulled low the replica is off and x charges at I_mirr, so the
* bias sets both how long the line takes to come back from the array's
* switch charge when rst_mirr opens everywhere at once (at 8 uA, 2 us, and
* a pixel opening 1 us later held a 40 mV error) and how far x overshoots
* after a global fall (at 24 uA the line took 209 us to settle within
* 1 mV at ss_hot). The shunt's own bias is a few nA, so its gm stays far
* below the follower's and the local loop needs no compensation beyond y's
* 0.2 pF.
.subckt line_buffer_f in line tp vdd vss
* wide and short, for a low V_GS and a high gm at 40 uA
xfol    y      in     line vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* sinks hundreds of uA once y rises
xshunt  line   y      vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc    y      tp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 m=40
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* shunt bias, about 5 nA: two long devices in series from tp
xup1    line   tp     up   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xup2    up     tp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcy     y      vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Start-up: while in is far below its level, as after power-up, the
* follower is off and y sits at vdd, so this device pulls in up. Running,
* y stays below in and the thick device is off.
xstart  vdd    y      in   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
.ends line_buffer_f
