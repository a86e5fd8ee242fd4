handshake_check: event handshake, refractory timing and reset-node leakage
* ============================================================================
* handshake_check.sp    handshake timing, request count and leakage
* ============================================================================

.include benches/responder.spice

* ---------------------------------------------------------------- supplies
* vdd feeds the handshake alone, so i(vdd) is its own current. The op
* for the leakage copies takes the dc values.
vdd     vdd     0 dc {vdd} pwl(0 0 5u {vdd})
vdds    vdds    0 dc {vdd} pwl(0 0 5u {vdd})
vbench  vbench  0 dc {vdd} pwl(0 0 5u {vdd})
vleak   vleak   0 {vdd}

* ---------------------------------------------------------------- bias
.include benches/bias_values.spice
ipr     vbench ipr   {ipr}
isf     vbench isf   {isf}
idiff   vbench idiff {idiff}
ion     vbench ion   {ion}
ioff    vbench ioff  {ioff}
irefr   vbench irefr {irefr}
imirr   vbench imirr {imirr}
ibuf    vbench ibuf  {ibuf}
xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+ vb_on vb_off vb_refr vb_mirr vbench vbench 0 stack stack bias

* ---------------------------------------------------------------- stimuli
* arst follows the supply up, then releases at 30 us. OFF pulses once inside
* the refractory time after arst, where it must be ignored, and once after
* the ON event. The ON pulse outlasts ack.
varst   arst_in 0 pwl(0 0 5u {vdd} 30u {vdd} 30.002u 0)
von     on_in   0 pwl(0 0 12m 0 12.000002m {vdd} 12.05m {vdd} 12.050002m 0)
voff    off_in  0 pwl(0 0 1m 0 1.000002m {vdd} 1.05m {vdd} 1.050002m 0
+ 24.6m 0 24.600002m {vdd} 24.65m {vdd} 24.650002m 0)

xarst   arst_in 0 0 vbench vbench arst     sky130_fd_sc_hd__buf_1
xon     on_in   0 0 vbench vbench on_fast  sky130_fd_sc_hd__buf_1
xoff    off_in  0 0 vbench vbench off_fast sky130_fd_sc_hd__buf_1

* comparator-like edges, 10-90% in about 3 us
ron     on_fast  on  1.5meg
con     on       0   1p
roff    off_fast off 1.5meg
coff    off      0   1p

* ---------------------------------------------------------------- handshake and array
* a fast four-phase arbiter, and the slow responder on a second copy
xdut    on off ack arst req_on req_off rst_ca rst_mirr vb_refr vdd 0 handshake
xarray  req_on req_off ack vbench 0 responder
xslow   on off ack_s arst req_on_s req_off_s rst_ca_s rst_mirr_s vb_refr vdds 0
+       handshake
xarrays req_on_s req_off_s ack_s vbench 0 responder_slow

* ---------------------------------------------------------------- leakage copies
* Two idle copies with refr held at vdd/3, below the reader threshold. The
* charged copy runs at the slow setting and gives the net current that
* ramps refr. The bare copy has its supply at the hold voltage, so no pFET
* leaks into refr and only the current that pulls refr down is left.
xcharged 0 0 0 0 lk_req_on1 lk_req_off1 lk_ca1 lk_mirr1 vb_refr vleak 0 handshake
xbare    0 0 0 0 lk_req_on2 lk_req_off2 lk_ca2 lk_mirr2 flat    flat  0 handshake
vflat    flat          0 {vdd/3}
vcharged xcharged.refr 0 {vdd/3}
vbare    xbare.refr    0 {vdd/3}

.option abstol=1e-15 chgtol=1e-16

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- leakage, slow setting
let default = @irefr[dc]
let slow = default / 100
alter irefr dc = $&slow
op
let charge = i(vcharged)
let leak   = -i(vbare)
set charge_text = "$&charge"
set leak_text = "$&leak"

* ---------------------------------------------------------------- event sequence
alter irefr dc = $&default
tran 0.5u 24.7m 0 5u
let req_on   = v(req_on)
let req_off  = v(req_off)
let rst_ca   = v(rst_ca)
let rst_mirr = v(rst_mirr)
let ack      = v(ack)
let idd      = i(vdd)
wrdata handshake.txt req_on req_off rst_ca rst_mirr ack idd
let req_on   = v(req_on_s)
let req_off  = v(req_off_s)
let rst_ca   = v(rst_ca_s)
let rst_mirr = v(rst_mirr_s)
let ack      = v(ack_s)
let idd      = i(vdds)
wrdata handshake_slow.txt req_on req_off rst_ca rst_mirr ack idd

* stimulus marks: arst release, the OFF pulse inside the refractory time,
* the ON pulse, the late OFF pulse; leakage at the slow setting
setplot new
let row = vector(1)
let arst_release = 30u
let blocked_off  = 1m
let on_pulse     = 12m
let late_off     = 24.6m
let charge = $charge_text
let leak   = $leak_text
wrdata handshake_marks.txt arst_release blocked_off on_pulse late_off charge leak
.endc
.end
