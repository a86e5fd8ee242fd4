startup: supply ramp with array reset held, then a +15% step
* ============================================================================
* startup.sp    power-up and first event
* ============================================================================
* The supplies and bias currents ramp from zero in 100 us, arst is held for
* 80 ms after that, and the step comes 14 ms after arst falls. The hold
* covers the preamp mirror servo, which slews its 6 pF compensation
* capacitor: with a 40 ms hold an event fired after the release at tt and
* ss_cold, and 55 ms was enough. The latency is printed only when no event
* fired between the release of arst and the step.

.include benches/supplies.spice
.include benches/pixel_setup.spice
.param supply_start = 0
.param supply_ramp  = 100u

* ---------------------------------------------------------------- stimulus
vpdsrc  pd pdsrc 0
* arst is held for hold after the supply, and the step comes 14 ms after
* arst falls
.param hold = 80m
.csparam tstop = {hold+26m}
iph     pdsrc 0 pwl(0 0 100u {iph} {hold+14.1m} {iph} {hold+14.11m} {1.15*iph})

varst   arst_in    0 pwl(0 0 100u {vdd} {hold+0.1m} {vdd} {hold+0.11m} 0)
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
tran 20u $&tstop uic
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let arst = v(arst)
wrdata startup.txt ipd req_on req_off arst
.endc
.end
