array_hot: most of the array short of ON while the pixel under test is short of OFF, 70 C
* ============================================================================
* array_hot.sp    reset-level line under the array's junction current
* ============================================================================
* 90% of the array brightens by 80% of its ON threshold and the pixel under
* test darkens by 80% of its OFF threshold, at 100 pA. Each brightened
* pixel's vdiff then sits below the reset level, so its reset switch's
* junction on vdiff is forward biased and draws current out of vb_rst. The
* line must hold, or every vdiff drifts and the pixel under test fires OFF.
* The fractions are 80% of the ramp thresholds of the extracted core at
* 100 pA at each corner (ss_hot: ON 5.70%, OFF 4.79%; ff_hot: ON 5.90%,
* OFF 4.32%), told apart by the supply.
*
*   window    light                           ON  OFF
*     0- 15   arst, settle                     0   0
*    15-315   the changes, then constant       0   0

.include benches/supplies.spice
.include benches/array_setup.spice
.param rest_second = 1638
.include benches/array_second.spice

.param on_step  = {vdd < 1.8 ? 0.8*0.0570 : 0.8*0.0590}
.param off_step = {vdd < 1.8 ? 0.8*0.0479 : 0.8*0.0432}

* ---------------------------------------------------------------- light
* one volt is 1 nA in every pixel, 10 us edges
.param level = {iph/1n}
vlight  light_main   0 pwl(0 {level} 15m {level} 15.01m {level*(1+on_step)})
vsecond light_second 0 {level}
vpdsrc  pd pdsrc 0
gph     pdsrc 0 dark 0 1n
vdark   dark 0 pwl(0 {level} 15m {level} 15.01m {level*(1-off_step)})

* ---------------------------------------------------------------- inputs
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
save vpdsrc#branch vidd#branch vidd_array#branch req_on req_off
+    xrest_main.req_on xrest_main.req_off xrest_second.req_on
+    xrest_second.req_off xpixel.vdiff vb_rst
tran 50u 315m
let ipd = i(vpdsrc)
let idd = i(vidd)
let idd_array = i(vidd_array)
let req_on = v(req_on)
let req_off = v(req_off)
let main_req_on = v(xrest_main.req_on)
let main_req_off = v(xrest_main.req_off)
let second_req_on = v(xrest_second.req_on)
let second_req_off = v(xrest_second.req_off)
let vdiff = v(xpixel.vdiff)
let vb_rst = v(vb_rst)
wrdata array_hot.txt ipd idd idd_array req_on req_off main_req_on main_req_off
+      second_req_on second_req_off vdiff vb_rst

* every window quiet
setplot new
let row       = vector(2)
compose begin     values 0    15m
compose finish    values 15m  315m
compose on_least  values 0    0
compose on_most   values 0    0
compose off_least values 0    0
compose off_most  values 0    0
wrdata array_hot_windows.txt begin finish on_least on_most off_least off_most
.endc
.end
