events: the whole pixel on the reference sequence at 1 nA
* ============================================================================
* events.sp    reference sequence of steps and quiet windows
* ============================================================================
* Each window allows a number of ON and OFF events; every missing, extra
* or wrong event counts as one error.
*
*   window    light                                     ON  OFF
*    5- 15    quiet                                      0   0
*   15- 30    +20%                                       1   0
*   30- 45    -20%                                       0   1
*   45- 60    +60%, one event for a step far above it    1   0
*   60- 75    -60%                                       0   1
*   75- 95    quiet                                      0   0
*   95- 96.5  +60%                                       1   0
*   96.5-115  tenfold inside the refractory time of      0-1 0
*             that event: the pixel must stay sensitive,
*             and may report what the buffer still
*             carries when the reset releases
*  115-130    +15%                                       1   0
*  130-145    -15%                                       0   1

.include benches/supplies.spice
.include benches/pixel_setup.spice
.param iph = 1n

* ---------------------------------------------------------------- stimulus
.param l1 = {1.2*iph}
.param l2 = {0.8*1.2*iph}
.param l3 = {1.6*0.96*iph}
.param l4 = {0.4*1.6*0.96*iph}
.param l5 = {1.6*0.4*1.6*0.96*iph}
.param l6 = {10*l5}
.param l7 = {1.15*l6}
.param l8 = {0.85*l7}
vpdsrc  pd pdsrc 0
iph     pdsrc 0 pwl(0 {iph}
+        15m {iph}     15.01m {l1}     30m {l1}     30.01m {l2}
+        45m {l2}      45.01m {l3}     60m {l3}     60.01m {l4}
+        95m {l4}      95.01m {l5}   96.5m {l5}     96.51m {l6}
+       115m {l6}     115.01m {l7}    130m {l7}    130.01m {l8})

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
tran 20u 145m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
let vamp = v(xpixel.vamp)
let vdiff = v(xpixel.vdiff)
wrdata events.txt ipd req_on req_off vamp vdiff

* expected events: window begin and end, least and most ON and OFF
setplot new
let row       = vector(11)
compose begin     values 0    5m  15m 30m 45m 60m 75m 95m   96.5m 115m 130m
compose finish    values 5m   15m 30m 45m 60m 75m 95m 96.5m 115m  130m 145m
compose on_least  values 0    0   1   0   1   0   0   1     0     1    0
compose on_most   values 0    0   1   0   1   0   0   1     1     1    0
compose off_least values 0    0   0   1   0   1   0   0     0     0    1
compose off_most  values 0    0   0   1   0   1   0   0     0     0    1
wrdata events_windows.txt begin finish on_least on_most off_least off_most
.endc
.end
