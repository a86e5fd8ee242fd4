* ============================================================================
* handshake.spice    pixel event handshake and refractory timer
* ============================================================================
* Junctions: thin devices 0.29 um and g5v0d10v5 devices 0.5 um of diffusion
* beyond the gate, so ad = as = 0.29*w or 0.5*w and pd = ps = 2*(w + 0.29)
* or 2*(w + 0.5). Logic is thin oxide at l=0.5, where pfet_01v8 leaks under
* 1 pA at tt.

.subckt handshake on off ack arst req_on req_off rst_ca rst_mirr vb_refr vdd vss

* ---------------------------------------------------------------- clear
xclrp1  clear_or ack    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xclrp2  clear_b  arst   clear_or vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xclrn1  clear_b  ack    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xclrn2  clear_b  arst   vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xclip   clear    clear_b vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xclin   clear    clear_b vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed

* The pull-downs return their sources to vdd while idle. Their channel
* leakage then charges the timing nodes instead of discharging them, and
* only the drain junction leaks down. Sink is taken from clear, so it falls
* after the gates rise and rises after they fall.
xsinkp  sink     clear  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xsinkn  sink     clear  vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; ten times the two pull-down currents

* ---------------------------------------------------------------- refractory timer
xrfchg  refr     vb_refr vdd     vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; as the bias diode, so 1:1 I_refr
xrfpd   refr     clear  sink     vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; empties C_refr in 0.4 us, low reverse leakage
* MIM: linear, no junction or gate leakage, and placed over the devices
xrfcap  refr     vss    sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; 400 fF, 3.2 ms at 100 pA

* Thick and long in the first stage, because refr crosses its threshold
* over about a millisecond.
xrf1p   refr_low refr   vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; long, limits crowbar during the ramp
xrf1n   refr_low refr   vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; long, limits crowbar during the ramp
xrf2p   refr_high refr_low vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick, input still slow
xrf2n   refr_high refr_low vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick, input still slow
* rst_ca = clear OR refr below threshold, so it rises with ack at once
xrf3p1  rst_ca   refr_high vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrf3p2  rst_ca   clear_b vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrf3n1  rst_ca   refr_high rf3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrf3n2  rf3      clear_b vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
* Hysteresis: once rst_ca falls, about four more I_refr charge refr, so the
* crossing is short and cannot chatter. A current, not a plain switch, so
* that no step can flip the loop. The switch sits on the vdd side, where its
* channel charge does not kick refr back below the threshold.
xrfsw   refr_hys rst_ca vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; long, low leakage when off
xrfhys  refr     vb_refr refr_hys vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; a quarter of the length, about 4 I_refr

* ---------------------------------------------------------------- preamp reset timer
* Same reset path as refr: the same clear gate and sink.
xmrchg1 mirr    vb_refr vdd     vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; one of four I_refr copies
xmrchg2 mirr    vb_refr vdd     vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; one of four I_refr copies
xmrchg3 mirr    vb_refr vdd     vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; one of four I_refr copies
xmrchg4 mirr    vb_refr vdd     vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; one of four I_refr copies
xmrpd   mirr     clear  sink     vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; as the refr pull-down
xmrcap  mirr     vss    sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8  ; 100 us at 4 I_refr

xmr1p   mirr_low mirr   vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; shorter than refr's, ramp 30 times faster
xmr1n   mirr_low mirr   vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; shorter than refr's, ramp 30 times faster
xmr2p   mirr_high mirr_low vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick, input still slow
xmr2n   mirr_high mirr_low vss   vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick, input still slow
xmr3p1  rst_mirr mirr_high vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xmr3p2  rst_mirr clear_b vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xmr3n1  rst_mirr mirr_high mr3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xmr3n2  mr3      clear_b vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xmrsw   mirr_hys rst_mirr vdd    vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; as the refr switch
xmrhys  mirr     vb_refr mirr_hys vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; as the refr hysteresis

* ---------------------------------------------------------------- request enable
* Low while rst_ca is high, so a comparator that recovers slowly from the
* reset cannot set its latch a second time.
xenp    enable   rst_ca vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xenn    enable   rst_ca vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed

* ---------------------------------------------------------------- ON request latch
* set_on = on AND enable sets a NOR latch that clear resets, and clear wins.
* The comparator sees only a long thick pair.
* set
xstonp   set_on_b on  vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick and long, bounds crowbar at mid-rail
xstonn   set_on_b on  stack_on vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick and long, bounds crowbar at mid-rail
xenonp   set_on_b enable vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xenonn   stack_on enable vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xsionp   set_on  set_on_b vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xsionn   set_on  set_on_b vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed

* latch
xrqonp1  rq_on   clear  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrqonp2  req_on  hold_on rq_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrqonn1  req_on  clear  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrqonn2  req_on  hold_on vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdonp1  hd_on   set_on vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdonp2  hold_on req_on hd_on vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdonn1  hold_on set_on vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdonn2  hold_on req_on vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed

* ---------------------------------------------------------------- OFF request latch
* set
xstofp   set_off_b off  vdd       vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick and long, bounds crowbar at mid-rail
xstofn   set_off_b off  stack_off vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
+ ad=0.21 as=0.21 pd=1.84 ps=1.84  ; thick and long, bounds crowbar at mid-rail
xenofp   set_off_b enable vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xenofn   stack_off enable vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xsiofp   set_off  set_off_b vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xsiofn   set_off  set_off_b vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed

* latch
xrqofp1  rq_off   clear  vdd       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrqofp2  req_off  hold_off rq_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrqofn1  req_off  clear  vss       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xrqofn2  req_off  hold_off vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdofp1  hd_off   set_off vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdofp2  hold_off req_off hd_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdofn1  hold_off set_off vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed
xhdofn2  hold_off req_off vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42  ; low leakage, speed not needed

* ---------------------------------------------------------------- wire loads
cw_refr     refr     vss 2f
cw_mirr     mirr     vss 1f
cw_clear    clear    vss 2f
cw_sink     sink     vss 1f
cw_req_on   req_on   vss 5f
cw_req_off  req_off  vss 5f
cw_rst_ca   rst_ca   vss 3f
cw_rst_mirr rst_mirr vss 3f
.ends handshake
