leak: leak events of the whole pixel in constant light at 70 C
* ============================================================================
* leak.sp    leak-event interval in constant light
* ============================================================================
* After the array reset the light stays constant for 1.2 s. The hold nodes
* drift, and the first event after the reset ends the leak interval.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- stimulus
vpdsrc  pd pdsrc 0
iph     pdsrc 0 {iph}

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
tran 100u 1.2 0 1m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let arst = v(arst)
let vamp = v(xpixel.vamp)
let vdiff = v(xpixel.vdiff)
wrdata leak.txt ipd req_on req_off arst vamp vdiff
.endc
.end
