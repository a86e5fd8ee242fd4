recovery: 15% steps 50 ms after a 60% step of either polarity
* ============================================================================
* recovery.sp    step latency after a large step
* ============================================================================
* Each 60% step arrives at iph, so every test step starts from iph. The
* large steps in between set up the next case. The worst latency of each
* polarity is printed, and only when every test of that polarity gave its
* event within 20 ms.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- stimulus
*   8 ms  +60% into iph          58 ms  +15%  (ON after +60%)
*  78 ms  x2.5, 86 ms -60%      136 ms  +15%  (ON after -60%)
* 156 ms  /1.6, 164 ms +60%     214 ms  -15%  (OFF after +60%)
* 234 ms  x2.5, 242 ms -60%     292 ms  -15%  (OFF after -60%)
vpdsrc  pd pdsrc 0
iph     pdsrc 0 pwl(0 {iph/1.6}
+         8m {iph/1.6}    8.01m {iph}        58m {iph}      58.01m {1.15*iph}
+        78m {1.15*iph}  78.01m {2.5*iph}    86m {2.5*iph}  86.01m {iph}
+       136m {iph}      136.01m {1.15*iph}  156m {1.15*iph} 156.01m {iph/1.6}
+       164m {iph/1.6}  164.01m {iph}       214m {iph}     214.01m {0.85*iph}
+       234m {0.85*iph} 234.01m {2.5*iph}   242m {2.5*iph} 242.01m {iph}
+       292m {iph}      292.01m {0.85*iph})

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
tran 20u 312m
let ipd = i(vpdsrc)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata recovery.txt ipd req_on req_off
.endc
.end
