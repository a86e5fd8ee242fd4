* ============================================================================
* comparators.spice    ON and OFF event comparators
* ============================================================================
* Thin devices: 0.29 um of diffusion beyond the gate (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)). on and off are active high.

.subckt comparators vdiff on off vb_on vb_off vdd vss

* ---------------------------------------------------------------- ON comparator
* Eight units of the change amplifier's device (2 x 2 um, drawn as separate
* devices so that each has its own mismatch) in parallel: at I_on near 5 nA
* the comparator trips about 100 mV below the reset level, as vdiff falls
* for more light.
xon1    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xon2    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xon3    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xon4    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xon5    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xon6    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xon7    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xon8    onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same W and L as its bias diode, so it carries I_on; 13 um2 of gate, as the
* amplifier's load, because its current error moves the trip point
xonl    onraw vb_on vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
* a long first inverter takes the slow edge with little crowbar current,
* and a minimum one restores it
xon1n   onb   onraw vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xon1p   onb   onraw vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xon2n   on    onb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xon2p   on    onb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- OFF comparator
* Fourteen units of the change amplifier's device in series, so the OFF
* device sits in the amplifier's model bin at a fourteenth of its W/L: at
* I_off near 5 nA it trips about 100 mV above the reset level. The inner
* nodes share diffusion, drawn without contacts.
xoff14  offraw vdiff off13 vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.3 pd=4.58 ps=0.3
xoff13  off13  vdiff off12 vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff12  off12  vdiff off11 vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff11  off11  vdiff off10 vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff10  off10  vdiff off9  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff9   off9   vdiff off8  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff8   off8   vdiff off7  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff7   off7   vdiff off6  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff6   off6   vdiff off5  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff5   off5   vdiff off4  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff4   off4   vdiff off3  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff3   off3   vdiff off2  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff2   off2   vdiff off1  vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.3 pd=0.3 ps=0.3
xoff1   off1   vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.3 as=0.58 pd=0.3 ps=4.58
* same W and L as its bias diode, so it carries I_off; 13 um2 as the others
xoffl   offraw vb_off vdd vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=8
+ ad=0.49 as=0.49 pd=3.94 ps=3.94
* one long inverter makes off active high
xof1n   off   offraw vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xof1p   off   offraw vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparators
