slow_ramp: thresholds on a 0.1 e-fold per second ramp against the usual ramp
* ============================================================================
* slow_ramp.sp    thresholds of a very slow ramp
* ============================================================================
* The hold nodes leak towards their reset levels at 70 C, which a ramp
* slower than that high-pass corner never crosses. Each polarity is ramped
* at the usual 5 e-fold per second and at 0.1 e-fold per second from an
* array reset, and the contrasts at the first events are compared.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- stimulus
.param ramp_rate  = 0.005
.param ramp_start = 14m
.param ramp_dir   = 1
biph    pdsrc 0 i = {iph}*exp({ramp_dir}*{ramp_rate}*1000*max(time-{ramp_start}, 0))
vpdsrc  pd pdsrc 0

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

* ---------------------------------------------------------------- usual ramp, up and down
tran 20u 40m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata ramp_on.txt ipd req_on req_off
alterparam ramp_dir = -1
reset
tran 20u 40m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata ramp_off.txt ipd req_on req_off

* ---------------------------------------------------------------- 0.1 e-fold per second, up and down
* 1.1 s reaches 11% of change, more than twice any threshold
alterparam ramp_rate = 0.0001
alterparam ramp_dir = 1
reset
tran 100u 1.11 0 2m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata slow_on.txt ipd req_on req_off
alterparam ramp_dir = -1
reset
tran 100u 1.11 0 2m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata slow_off.txt ipd req_on req_off
.endc
.end
