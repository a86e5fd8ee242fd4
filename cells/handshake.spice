* ============================================================================
* handshake.spice    pixel event handshake and refractory timer
* ============================================================================
* Thin devices: 0.29 um of diffusion beyond the gate (ad = as = 0.29 w,
* pd = ps = 2 (w + 0.29)). Thick devices: 0.5 um (ad = as = 0.5 w,
* pd = ps = 2 (w + 0.5)). Logic is thin oxide at w = 0.42, l = 0.5 for
* low leakage.
* The timer stages have no hysteresis of their own: their ramps are
* monotonic current-source charges, so they cannot chatter. The reset latch
* sets and clears rst_ca at two different levels of the refractory node.

.subckt handshake on off ack arst req_on req_off rst_ca rst_mirr vb_refr vdd vss

* ---------------------------------------------------------------- clear
* ack and arst share one path, so a reset always releases in event order
xclp1   clr1     ack      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclp2   clear_b  arst     clr1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcln1   clear_b  ack      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcln2   clear_b  arst     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclip   clear    clear_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclin   clear    clear_b  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- refractory timer
* I_refr charges 590 fF: about 7 ms from empty at the default 68 pA and
* about 5 ms from the empty detector's level, about 0.7 s at a 100th of it
* for the slowest buffer setting
* 10 um2 of gate, because at 1.7 um2 a pixel at 3.5 sigma doubled the
* refractory time. With the bias generator's vb_refr copy it still spreads
* 12 to 15% (one sigma, log-normal) over mismatch, which the self-test's
* settle time must cover.
xrfchg  refr     vb_refr  vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3
* One long thick pull-down: at 70 C it leaks 33 fA (ff) to 52 fA (sf), a
* fourteenth or less of the smallest I_refr. Its source stays on vss,
* because a source lifted to vdd while idle would leak picoamperes into refr
* near the start of the ramp and cap the refractory time at slow settings.
xrfpd   refr     clear    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xrfcap  refr     vss      sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* long thick first stage: refr crosses it over about a millisecond
xrf1p   refr_b   refr     vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xrf1n   refr_b   refr     vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xrf2p   refr_ok  refr_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrf2n   refr_ok  refr_b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- empty detector
* Only while clear is high, a weak pull-up fights a wide thin nFET on refr,
* so empty rises once refr is below about 0.3 V. Gating the pull-up keeps
* it from drawing current while idle. After clear falls, empty floats high
* until the recharging refr turns the nFET on, which is harmless because the
* latch below is already set.
xemp    empty    clear_b  vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xemn    empty    refr     vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- reset latch
* rst_ca is set once refr is empty and cleared once refr has recharged past
* the first stage, so the change amplifier stays in reset for the whole ramp
* however short ack is. The request is held until the latch is set.
* rst_ca = NOR(refr_ok, held), held = NOR(empty, rst_ca)
xlap1   lan      refr_ok  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlap2   rst_ca   held     lan   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlan1   rst_ca   refr_ok  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlan2   rst_ca   held     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp1   lbn      empty    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp2   held     rst_ca   lbn   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbn1   held     empty    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbn2   held     rst_ca   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- preamp reset pulse
* rst_mirr is asserted at once by clear and holds vmirr at its reference
* while a 105 fF node charges on one copy of I_refr, under a third of the
* refractory time (about 1.7 ms at the default I_refr, with the same
* first-stage threshold as refr, so the ratio holds at every corner). Light
* that changes in that time, however much, is discarded instead of driving
* vamp out of the buffer's range, and the buffer still has more than 2 ms
* to settle before rst_ca is released.
* the same device as the refractory charger
xmrchg  mirr     vb_refr  vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.5 as=0.5 pd=3 ps=3
xmrpd   mirr     clear    vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xmrcap  mirr     vss      sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmr1p   mirr_b   mirr     vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xmr1n   mirr_b   mirr     vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xmr2p   mirr_ok  mirr_b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2n   mirr_ok  mirr_b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmap1   rst_mirr mirr_ok  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmap2   rst_mirr clear_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xman1   rst_mirr mirr_ok  man   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xman2   man      clear_b  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- ON request
* The change amplifier holds an event past its comparator's threshold until
* its reset, so the request needs no latch of its own: req_on is on gated
* by NOT rst_ca. A comparator can raise it only while the change amplifier
* is released, and the request falls when the reset latch sets. A long
* thick first stage takes the slow comparator edge with little crossover
* current.
xoi1p   on_b     on       vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xoi1n   on_b     on       vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xosp1   osp      on_b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xosp2   req_on   rst_ca   osp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xosn1   req_on   on_b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xosn2   req_on   rst_ca   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- OFF request
xfi1p   off_b    off      vdd   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xfi1n   off_b    off      vss   vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xfsp1   fsp      off_b    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xfsp2   req_off  rst_ca   fsp   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xfsn1   req_off  off_b    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xfsn2   req_off  rst_ca   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends handshake
