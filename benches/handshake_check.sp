handshake_check: event handshake, refractory timing and reset-node leakage
* ============================================================================
* handshake_check.sp    handshake timing, request count and leakage
* ============================================================================

.include benches/responder.spice

* ---------------------------------------------------------------- supplies
* vdd feeds the handshake alone, so i(vdd) is its own current. The op
* for the leakage copies takes the dc values.
vdd     vdd     0 dc {vdd} pwl(0 0 5u {vdd})
vbench  vbench  0 dc {vdd} pwl(0 0 5u {vdd})
vleak   vleak   0 {vdd}

* ---------------------------------------------------------------- bias
ipr     vbench ipr   20n
isf     vbench isf   300p
idiff   vbench idiff 5n
ion     vbench ion   5n
ioff    vbench ioff  5n
irefr   vbench irefr 100p
imirr   vbench imirr 2n
xbias   ipr isf idiff ion ioff irefr imirr vb_pr vb_cas vb_sf vb_diff vb_rst
+ vb_on vb_off vb_refr vb_mirr vbench 0 bias

* ---------------------------------------------------------------- stimuli
* arst follows the supply up, then releases at 30 us. OFF pulses once inside
* the refractory time after arst, where it must be ignored, and once after
* the ON event. The ON pulse outlasts ack.
varst   arst_in 0 pwl(0 0 5u {vdd} 30u {vdd} 30.002u 0)
von     on_in   0 pwl(0 0 5m 0 5.000002m {vdd} 5.05m {vdd} 5.050002m 0)
voff    off_in  0 pwl(0 0 1m 0 1.000002m {vdd} 1.05m {vdd} 1.050002m 0
+ 9.6m 0 9.600002m {vdd} 9.65m {vdd} 9.650002m 0)

xarst   arst_in 0 0 vbench vbench arst     sky130_fd_sc_hd__buf_1
xon     on_in   0 0 vbench vbench on_fast  sky130_fd_sc_hd__buf_1
xoff    off_in  0 0 vbench vbench off_fast sky130_fd_sc_hd__buf_1

* comparator-like edges, 10-90% in about 3 us
ron     on_fast  on  1.5meg
con     on       0   1p
roff    off_fast off 1.5meg
coff    off      0   1p

* ---------------------------------------------------------------- handshake and array
xdut    on off ack arst req_on req_off rst_ca rst_mirr vb_refr vdd 0 handshake
xarray  req_on req_off ack vbench 0 responder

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
* ---------------------------------------------------------------- leakage, slow setting
let default = @irefr[dc]
let slow = default / 150
alter irefr dc = $&slow
op
let charge = i(vcharged)
let leak   = -i(vbare)
let refr_leak_fa = leak * 1e15
echo "refr_leak_fa = $&refr_leak_fa"
if leak gt 0
  let refr_leak_ratio = charge / leak
  echo "refr_leak_ratio = $&refr_leak_ratio"
end

* ---------------------------------------------------------------- event sequence
alter irefr dc = $&default
tran 0.5u 9.7m 0 5u
let high = @vbench[dc] / 2

* outputs while arst is high
meas tran arst_req_on   find v(req_on)   at=20u
meas tran arst_req_off  find v(req_off)  at=20u
meas tran arst_rst_ca   find v(rst_ca)   at=20u
meas tran arst_rst_mirr find v(rst_mirr) at=20u
let arst_errors = (arst_req_on gt high) + (arst_req_off gt high) + (arst_rst_ca lt high) + (arst_rst_mirr lt high)
echo "arst_errors = $&arst_errors"

* requests: rising edges in each stimulus window
let on_level  = v(req_on) gt high
let off_level = v(req_off) gt high
let last = length(time) - 1
let on_rise  = (on_level[1,last] - on_level[0,last - 1]) gt 0.5
let off_rise = (off_level[1,last] - off_level[0,last - 1]) gt 0.5
let stamp = time[1,last]
let blocked_window = (stamp gt 0.9m) * (stamp lt 4.9m)
let event_window   = (stamp gt 4.9m) * (stamp lt 9.5m)
let late_window    = stamp gt 9.5m
let blocked_count = length(stamp) * mean(off_rise * blocked_window)
let req_count     = length(stamp) * mean((on_rise + off_rise) * event_window)
let req_off_count = length(stamp) * mean(off_rise * late_window)
echo "blocked_count = $&blocked_count"
echo "req_count = $&req_count"
echo "req_off_count = $&req_off_count"

* timing after arst and after the ON event
meas tran arst_ca_end when v(rst_ca)=$&high fall=1
meas tran idle        avg  i(vdd) from=4.7m to=4.95m
meas tran event       integ i(vdd) from=4.95m to=9.5m
meas tran ack_end     when v(ack)=$&high fall=1
meas tran mirr_start  when v(rst_mirr)=$&high rise=1 td=4.9m
meas tran mirr_end    when v(rst_mirr)=$&high fall=1 td=4.9m
meas tran ca_end      when v(rst_ca)=$&high fall=1 td=4.9m
let arst_refr_ms = (arst_ca_end - 30u) * 1e3
let refr_ms      = (ca_end - ack_end) * 1e3
let mirr_us      = (mirr_end - mirr_start) * 1e6
let mirr_gap_ms  = (ca_end - mirr_end) * 1e3
let idle_na      = -idle * 1e9
let event_pc     = -event * 1e12
echo "arst_refr_ms = $&arst_refr_ms"
echo "refr_ms = $&refr_ms"
echo "mirr_us = $&mirr_us"
echo "mirr_gap_ms = $&mirr_gap_ms"
echo "idle_na = $&idle_na"
echo "event_pc = $&event_pc"
.endc
.end
