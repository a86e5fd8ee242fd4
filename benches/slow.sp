slow: one event and its recovery at the slowest buffer setting
* ============================================================================
* slow.sp    event and recovery at I_sf 2 pA, I_refr lowered with it
* ============================================================================
* I_refr is lowered to a 100th at I_sf 2 pA, so the refractory time (about
* 0.5 s after an event, 0.75 s after arst) covers five buffer time
* constants (about 0.22 s). The pixel must leave reset, answer a +60% step
* and then a +15% step.
*
*   window        light                  ON  OFF
*      5- 950 ms  quiet, end of reset     0   0
*    950-1600 ms  +60%                    1   0
*   1600-2150 ms  +15%                    1   0

.include benches/supplies.spice
.include benches/pixel_setup.spice
.param isf   = 2p
.param irefr = {68p/100}

* ---------------------------------------------------------------- stimulus
vpdsrc  pd pdsrc 0
iph     pdsrc 0 pwl(0 {iph} 950m {iph} 950.01m {1.6*iph} 1600m {1.6*iph}
+                1600.01m {1.15*1.6*iph})

varst   arst_in    0 pwl(0 {vdd} 1m {vdd} 1.01m 0)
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
tran 100u 2150m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let vamp = v(xpixel.vamp)
let vdiff = v(xpixel.vdiff)
wrdata events.txt ipd req_on req_off vamp vdiff

* expected events: window begin and end, least and most ON and OFF
setplot new
let row       = vector(4)
compose begin     values 0  5m   950m  1600m
compose finish    values 5m 950m 1600m 2150m
compose on_least  values 0  0    1     1
compose on_most   values 0  0    1     1
compose off_least values 0  0    0     0
compose off_most  values 0  0    0     0
wrdata events_windows.txt begin finish on_least on_most off_least off_most
.endc
.end
