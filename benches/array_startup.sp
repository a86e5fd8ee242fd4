array_startup: power-up of the array on one bias generator, then a +15% step
* ============================================================================
* array_startup.sp    power-up and first event, array load
* ============================================================================
* The supplies and bias currents ramp from zero in 100 us with the array on
* every bias line, arst is held for hold after that, and the whole array
* steps +15% 14 ms after arst falls. The latency is printed only when no
* event fired between the release of arst and the step.

.include benches/supplies.spice
.include benches/array_setup.spice
.param supply_start = 0
.param supply_ramp  = 100u

* ---------------------------------------------------------------- light
* one volt is 1 nA in every pixel
.param hold  = 80m
.param level = {iph/1n}
.csparam tstop = {hold+26m}
vlight  light_main 0 pwl(0 0 100u {level} {hold+14.1m} {level}
+                        {hold+14.11m} {1.15*level})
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
tran 20u $&tstop uic
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let arst = v(arst)
wrdata startup.txt ipd req_on req_off arst
.endc
.end
