ramp_sidewall: thresholds at 10 pA with the photodiode sidewall that the extraction leaves out
* ============================================================================
* ramp_sidewall.sp    thresholds with the photodiode sidewall added
* ============================================================================
* As ramp.sp, with the sidewall of the 3 x 3 um photodiode junction added on
* pd. Magic extracts the photodiode with its area only, and at 70 C the
* sidewall is most of its dark current, which matters most at 10 pA. On a
* schematic photodiode this deck counts the sidewall twice.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- stimulus
* ramp rate in ln units per ms: 0.5% per ms lags the pixel by about 0.3%
.param ramp_rate  = 0.005
.param ramp_start = 14m
.param ramp_dir   = 1
biph    pdsrc 0 i = {iph}*exp({ramp_dir}*{ramp_rate}*1000*max(time-{ramp_start}, 0))
vpdsrc  pd pdsrc 0

* the junction's sidewall on pd. The extraction carries the model's default
* perimeter of 1 um, so 11 um are added; the area is a token, because an
* area of 0 scales the whole diode, sidewall too, to nothing.
xside   0 pd sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=11

* a second photodiode and its sidewall, held at a typical pd level, give the
* dark current
xdark   pdark 0 photodiode
xdside  0 pdark sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=11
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
