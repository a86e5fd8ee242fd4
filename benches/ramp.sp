ramp: ON and OFF contrast thresholds by slow exponential ramps
* ============================================================================
* ramp.sp    contrast thresholds by slow exponential ramps
* ============================================================================
* The ON threshold is the rise of photocurrent since the array reset at the
* first ON event, I/I0 - 1, and the OFF threshold the fall, 1 - I/I0.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- stimulus
* ramp rate in ln units per ms: 0.5% per ms lags the pixel by about 0.3%
.param ramp_rate  = 0.005
.param ramp_start = 14m
.param ramp_dir   = 1
biph    pdsrc 0 i = {iph}*exp({ramp_dir}*{ramp_rate}*1000*max(time-{ramp_start}, 0))
vpdsrc  pd pdsrc 0

* a second photodiode held at a typical pd level gives the dark current
xdark   pdark 0 photodiode
vdark   pdark 0 0.45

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
* ---------------------------------------------------------------- photodiode dark current
op
let dark = -1e12*i(vdark)
echo "ramp_pd_dark_pa = $&dark"

* ---------------------------------------------------------------- ramp up, then down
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
.endc
.end
