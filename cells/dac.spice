* ============================================================================
* dac.spice    binary-weighted test-current DAC
* ============================================================================
* Junctions assume 0.29 um of diffusion beyond the gate (ad = as = 0.29*w,
* pd = ps = 2*(w + 0.29)). ngspice multiplies a kit device by m only and the
* kit scales mismatch by mult, which is why arrayed devices carry both.

.subckt dac b0 b1 b2 b3 b4 b5 b6 b7 test_en ibase pd vddp vss

* ---------------------------------------------------------------- reference
* xra and xrk hold node a and ref one lvt V_GS below ibase. The copy then
* works at the drain voltage of the diode whatever the level of vcp.
xra   ibase  ibase   a     vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ; low V_GS puts a near 0.15 V
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xri   a      ibase   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 mult=4 m=4 ; narrow and long for low DIBL
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrc   ref    ibase   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 mult=4 m=4 ; copy of xri
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrk   rk     ibase   ref   vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ; copy of xra
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xre   vcp    test_en rk    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; switch, drop negligible at 10 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd   vbp    vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=256 m=256 ; 256 units of ibase/256
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrq   vcp    vcp     vbp   vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=256 m=256 ; unit cascode density
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp   vbp    test_en vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ; long for low leakage into vbp
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- base branch
xub   ub     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=256 m=256 ; 256 units, ibase
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb   sum    vcp     ub    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=256 m=256 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- binary units
* Each bit is a unit group, its cascodes, an nFET to sum and a pFET to vss.
* One input steers both switches and needs no inverter. The cascodes hold
* every unit drain at vbp, the drain voltage of xrd, while the current moves.
xu0   u0     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=1 m=1 ; one unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc0   c0     vcp     u0    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=1 m=1 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0   sum    b0      c0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0   vss    b0      c0    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

xu1   u1     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=2 m=2 ; 2 units
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1   c1     vcp     u1    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=2 m=2 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1   sum    b1      c1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1   vss    b1      c1    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

xu2   u2     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=4 m=4 ; 4 units
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2   c2     vcp     u2    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=4 m=4 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2   sum    b2      c2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2   vss    b2      c2    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

xu3   u3     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=8 m=8 ; 8 units
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3   c3     vcp     u3    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=8 m=8 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3   sum    b3      c3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3   vss    b3      c3    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

xu4   u4     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=16 m=16 ; 16 units
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc4   c4     vcp     u4    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=16 m=16 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4   sum    b4      c4    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4   vss    b4      c4    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

xu5   u5     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=32 m=32 ; 32 units
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc5   c5     vcp     u5    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=32 m=32 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5   sum    b5      c5    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5   vss    b5      c5    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

xu6   u6     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=64 m=64 ; 64 units
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc6   c6     vcp     u6    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=64 m=64 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6   sum    b6      c6    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd6   vss    b6      c6    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

xu7   u7     vbp     vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 mult=128 m=128 ; 128 units
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xc7   c7     vcp     u7    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=128 m=128 ; one cascode per unit
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7   sum    b7      c7    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xd7   vss    b7      c7    vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ; minimum, at most 5 nA
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- output mirror
xod   sum    sum     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 mult=4 m=4 ; narrow and long for low DIBL
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xoo   mo     sum     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 mult=4 m=4 ; copy of xod
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- T-switch
* While test_en is low, xtc lifts tm to vddp and xtp sees V_GS = -pd. The
* junction of xtp is then all that remains on pd, hence its minimum width.
xtm   tm     test_en mo    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum, drop under 1 mV
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp   pd     test_en tm    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; minimum junction on pd
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtc   tm     test_en vddp  vddp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ; long for low leakage into tm
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire estimates
cw_vbp   vbp   vss 20f
cw_vcp   vcp   vss 20f
cw_sum   sum   vss 10f
cw_ibase ibase vss 5f
cw_mo    mo    vss 1f
cw_tm    tm    vss 1f
.ends dac
