startup_slow: power-up at the slowest buffer setting, then a +15% step
* ============================================================================
* startup_slow.sp    power-up at I_sf 2 pA
* ============================================================================
* At I_sf 2 pA the buffer slews about 2 V/s into its 1 pF, so vsf needs about
* half a second to come up. I_refr is lowered to a 100th at this setting,
* so the refractory time that follows arst (about 0.75 s) keeps the
* change amplifier in reset until vsf has settled. arst itself is held 80 ms
* for the mirror servo. The latency is printed only when no event fired
* between the release of arst and the step.

.include benches/supplies.spice
.include benches/pixel_setup.spice
.param supply_start = 0
.param supply_ramp  = 100u
.param isf   = 2p
.param irefr = {68p/100}
.param hold  = 80m
.param step  = 1.0
.csparam tstop = {step+60m}

* ---------------------------------------------------------------- stimulus
vpdsrc  pd pdsrc 0
iph     pdsrc 0 pwl(0 0 100u {iph} {step} {iph} {step+10u} {1.15*iph})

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
tran 100u $&tstop uic
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let arst = v(arst)
wrdata startup.txt ipd req_on req_off arst
.endc
.end
