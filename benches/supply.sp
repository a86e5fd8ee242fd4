supply: static supply current of the pixel at 100 pA and I_sf 100 pA
* ============================================================================
* supply.sp    idle vdd current
* ============================================================================
* The current is averaged over 2 ms of a transient once the reset and the
* refractory time are over, because an operating point does not settle
* the handshake's timers and floating nodes the way a reset does.

.include benches/supplies.spice
.include benches/pixel_setup.spice
.param isf = 100p

iph     pd 0 {iph}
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
tran 20u 12m
let req_on = v(req_on)
let req_off = v(req_off)
* sign of a supply source, as the measurement expects
let idd = -i(vidd)
wrdata supply.txt idd req_on req_off
.endc
.end
