array_supply: vdd and vddp stepped together by 10 mV with the array on the bias lines
* ============================================================================
* array_supply.sp    supply steps at constant light, array load
* ============================================================================
* The pixel's pFET currents must follow vdd, so that the steps read as no
* change of light. Both supplies step +10 mV, back, -10 mV and back, each
* with 10 us edges, 15 ms apart. vdig, which feeds the bench's own cells,
* stays put.
*
*   window   supplies         ON  OFF
*    0-15    arst, settle      0   0
*   15-30    +10 mV            0   0
*   30-45    back              0   0
*   45-60    -10 mV            0   0
*   60-75    back              0   0

.include benches/bias_values.spice

* ---------------------------------------------------------------- supplies
.param step = 10m
vdd     vdd   0  pwl(0 {vdd} 15m {vdd} 15.01m {vdd+step} 30m {vdd+step}
+                30.01m {vdd} 45m {vdd} 45.01m {vdd-step} 60m {vdd-step}
+                60.01m {vdd})
vddp    vddp  0  pwl(0 {vdd} 15m {vdd} 15.01m {vdd+step} 30m {vdd+step}
+                30.01m {vdd} 45m {vdd} 45.01m {vdd-step} 60m {vdd-step}
+                60.01m {vdd})
vdig    vdig  0  {vdd}

* ---------------------------------------------------------------- bias currents
ipr     vddp  ipr    {ipr}
isf     vddp  isf    {isf}
idiff   vddp  idiff  {idiff}
ion     vddp  ion    {ion}
ioff    vddp  ioff   {ioff}
irefr   vddp  irefr  {irefr}
imirr   vddp  imirr  {imirr}
ibase   vddp  ibase  {ibase}
ibuf    vddp  ibuf   {ibuf}

.include benches/array_setup.spice

* ---------------------------------------------------------------- light
* constant, one volt is 1 nA in every pixel
vlight  light_main 0 {iph/1n}
vpdsrc  pd pdsrc 0
gph     pdsrc 0 light_main 0 1n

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
+    xrest_main.req_on xrest_main.req_off xpixel.vdiff vb_pr vdd
tran 20u 75m
let ipd = i(vpdsrc)
let idd = i(vidd)
let idd_array = i(vidd_array)
let req_on = v(req_on)
let req_off = v(req_off)
let main_req_on = v(xrest_main.req_on)
let main_req_off = v(xrest_main.req_off)
let vdiff = v(xpixel.vdiff)
let vb_pr_drop = v(vdd) - v(vb_pr)
wrdata array_supply.txt ipd idd idd_array req_on req_off main_req_on
+      main_req_off vdiff vb_pr_drop

* every window quiet
setplot new
let row       = vector(5)
compose begin     values 0    15m 30m 45m 60m
compose finish    values 15m  30m 45m 60m 75m
compose on_least  values 0    0   0   0   0
compose on_most   values 0    0   0   0   0
compose off_least values 0    0   0   0   0
compose off_most  values 0    0   0   0   0
wrdata array_supply_windows.txt begin finish on_least on_most off_least off_most
.endc
.end
