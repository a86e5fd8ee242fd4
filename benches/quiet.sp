quiet: no events in 20 ms without change, then +15% and -15% steps
* ============================================================================
* quiet.sp    quiet window and step latencies
* ============================================================================
* A latency runs from its step to the first event after it. It is printed
* only when that event has the right polarity and nothing fired early.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- stimulus
* 20 ms quiet from 15 ms, once the reset that follows arst has ended,
* +15% at 35 ms, -15% at 50 ms, 10 us edges
vpdsrc  pd pdsrc 0
iph     pdsrc 0 pwl(0 {iph} 35m {iph} 35.01m {1.15*iph} 50m {1.15*iph}
+                50.01m {0.85*1.15*iph})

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
tran 20u 62m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let vamp = v(xpixel.vamp)
let vdiff = v(xpixel.vdiff)
wrdata quiet.txt ipd req_on req_off vamp vdiff
.endc
.end
