vdd_drop: thresholds of a pixel whose vdd sits below the bias generator's
* ============================================================================
* vdd_drop.sp    threshold shift and events from a vdd drop
* ============================================================================
* Three pixels share one bias generator. The first sits on its vdd, the
* second 5 mV below it, and both take the ramps of the ramp testbench, so
* their thresholds give the shift per mV of a steady drop. The third sits
* at constant light while its drop grows at 0.2 mV per ms from the start
* of the ramp; the drop at its first event is the change of drop that reads
* as a threshold of contrast.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- stimulus
.param ramp_rate  = 0.005
.param ramp_start = 14m
.param ramp_dir   = 1
.param drop       = 5m
biph    pdsrc 0 i = {iph}*exp({ramp_dir}*{ramp_rate}*1000*max(time-{ramp_start}, 0))
vpdsrc  pd pdsrc 0

* ---------------------------------------------------------------- pixel 5 mV below
xsteady steady_pd steady_ack arst steady_req_on steady_req_off vb_pr vb_cas vb_sf
+       vb_diff vb_rst vb_on vb_off vb_refr vb_mirr vdd_steady 0  irolux_pixel
vsteady vdd vdd_steady {drop}
bsteady steady_pd 0 i = {iph}*exp({ramp_dir}*{ramp_rate}*1000*max(time-{ramp_start}, 0))
xsteady_resp steady_req_on steady_req_off steady_ack vdig 0     responder

* ---------------------------------------------------------------- pixel with a growing drop
xgrow   grow_pd grow_ack arst grow_req_on grow_req_off vb_pr vb_cas vb_sf
+       vb_diff vb_rst vb_on vb_off vb_refr vb_mirr vdd_grow 0     irolux_pixel
vgrow   vdd vdd_grow pwl(0 0 {ramp_start} 0 {ramp_start+26m} 5.2m)
igrow   grow_pd 0 {iph}
xgrow_resp grow_req_on grow_req_off grow_ack vdig 0              responder

varst   arst_in    0 pwl(0 {vdd} 0.5m {vdd} 0.51m 0)
vten    test_en_in 0 0
vb0     b0_in 0 0
vb1     b1_in 0 0
vb2     b2_in 0 0
vb3     b3_in 0 0
vb4     b4_in 0 0
vb5     b5_in 0 0
vb6     b6_in 0 0
vb7     b7_in 0 0

.control
set wr_singlescale
set wr_vecnames
* ---------------------------------------------------------------- ramp up, then down
tran 20u 40m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let steady_req_on = v(steady_req_on)
let steady_req_off = v(steady_req_off)
let grow_req_on = v(grow_req_on)
let grow_req_off = v(grow_req_off)
let grow_drop = v(vdd) - v(vdd_grow)
let steady_drop = v(vdd) - v(vdd_steady)
wrdata ramp_on.txt ipd req_on req_off steady_req_on steady_req_off grow_req_on
+      grow_req_off grow_drop steady_drop
alterparam ramp_dir = -1
reset
tran 20u 40m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let steady_req_on = v(steady_req_on)
let steady_req_off = v(steady_req_off)
let steady_drop = v(vdd) - v(vdd_steady)
wrdata ramp_off.txt ipd req_on req_off steady_req_on steady_req_off steady_drop
.endc
.end
