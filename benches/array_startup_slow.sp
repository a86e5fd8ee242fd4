array_startup_slow: power-up of the array at the slowest buffer setting, then a +15% step
* ============================================================================
* array_startup_slow.sp    power-up at I_sf 2 pA, array load
* ============================================================================
* At I_sf 2 pA with I_refr lowered to a 100th, the refractory time that
* follows arst (about 0.75 s) keeps the change amplifiers in reset while
* the buffers come up. The supplies and bias currents ramp from zero in
* 100 us with the array on every bias line, arst is held for hold, and the
* whole array steps +15% at 1 s. The latency is printed only when no event
* fired between the release of arst and the step.

.include benches/supplies.spice
.include benches/array_setup.spice
.param supply_start = 0
.param supply_ramp  = 100u
.param isf   = 2p
.param irefr = {68p/100}

* ---------------------------------------------------------------- light
* one volt is 1 nA in every pixel
.param hold  = 80m
.param step  = 1.0
.param level = {iph/1n}
.csparam tstop = {step+60m}
vlight  light_main 0 pwl(0 0 100u {level} {step} {level} {step+10u} {1.15*level})
vpdsrc  pd pdsrc 0
gph     pdsrc 0 light_main 0 1n

* ---------------------------------------------------------------- inputs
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
save vpdsrc#branch req_on req_off arst
tran 100u $&tstop uic
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let arst = v(arst)
wrdata startup.txt ipd req_on req_off arst
.endc
.end
