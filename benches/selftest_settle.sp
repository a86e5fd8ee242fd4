selftest_settle: refractory time after arst against the sequencer's settle time
* ============================================================================
* selftest_settle.sp    refractory time after arst, self-test conditions
* ============================================================================
* As in a self-test trial: the photodiode is dark, test_en is high at code 0,
* so ibase flows out of pd, and arst is released at 0.5 ms. The sequencer
* steps the code a settle time after that release, and the change amplifier
* must have left reset by then.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- inputs
varst   arst_in    0 pwl(0 {vdd} 0.5m {vdd} 0.51m 0)
vten    test_en_in 0 {vdd}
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
save arst xpixel.rst_ca req_on req_off

* ---------------------------------------------------------------- 24 ms
* twice the nominal refractory time at the slowest corner, so a sample far
* out in the spread still releases inside the run
tran 20u 24m
let arst = v(arst)
let rst_ca = v(xpixel.rst_ca)
let req_on = v(req_on)
let req_off = v(req_off)
wrdata selftest_settle.txt arst rst_ca req_on req_off
.endc
.end
