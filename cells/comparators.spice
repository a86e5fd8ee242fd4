* ============================================================================
* comparators.spice    ON and OFF event comparators
* ============================================================================
* Thin devices: 0.29 um of diffusion beyond the gate (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)). on and off are active high.

.subckt comparators vdiff on off vb_on vb_off vdd vss

* ---------------------------------------------------------------- ON comparator
* W/L four times the change amplifier's device: at I_on near 5 nA it trips
* about 80 mV below the reset level, as vdiff falls for more light.
xon     onraw vdiff vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* same W and L as its bias diode, so it carries I_on
xonl    onraw vb_on vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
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
* W/L a twelfth of the change amplifier's device: at I_off near 5 nA it
* trips about 80 mV above the reset level.
xoff    offraw vdiff vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* same W and L as its bias diode, so it carries I_off
xoffl   offraw vb_off vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4
* one long inverter makes off active high
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xof1n   off   offraw vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xof1p   off   offraw vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire loads
cw_onraw  onraw  vss 1f
cw_offraw offraw vss 1f
cw_on     on     vss 1f
cw_off    off    vss 1f
.ends comparators
