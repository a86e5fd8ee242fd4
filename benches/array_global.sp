array_global: a pixel in an array lit alike at 1 nA, tenfold fall and rise, then +15% and -15%
* ============================================================================
* array_global.sp    global light changes across the whole array
* ============================================================================
* Every pixel re-centres at each change, all on the one vb_mirr line. A lone
* pixel with a bias generator of its own takes the same light, and its vamp
* gives the centre that the pixel under test should reach.
*
*   window   light        ON  OFF
*    0-15    quiet         0   0
*   15-35    tenfold fall  0   1
*   35-55    tenfold rise  1   0
*   55-75    +15%          1   0
*   75-95    -15%          0   1

.include benches/supplies.spice
.include benches/array_setup.spice

* ---------------------------------------------------------------- light
* one volt is 1 nA in every pixel, 10 us edges
vlight  light_main 0 pwl(0 1
+        15m 1       15.01m 0.1     35m 0.1     35.01m 1
+        55m 1       55.01m 1.15    75m 1.15    75.01m 0.9775)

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

* ---------------------------------------------------------------- lone pixel
* A complete irolux with its own bias currents, drivers and responder, and
* no array on its lines.
xlone       lone_pd lone_ack lone_arst lone_req_on lone_req_off lone_vb_pr
+           lone_vb_cas lone_vb_sf lone_vb_diff lone_vb_rst lone_vb_on lone_vb_off
+           lone_vb_refr lone_vb_mirr vdd 0                      irolux_pixel
xlone_dac   lone_b0 lone_b1 lone_b2 lone_b3 lone_b4 lone_b5 lone_b6 lone_b7
+           lone_test_en lone_ibase lone_pd vddp 0               dac
xlone_bias  lone_ipr lone_isf lone_idiff lone_ion lone_ioff lone_irefr lone_imirr
+           lone_ibuf lone_vb_pr lone_vb_cas lone_vb_sf lone_vb_diff lone_vb_rst lone_vb_on
+           lone_vb_off lone_vb_refr lone_vb_mirr vdd vddp 0
+           lone_stack lone_stack                                bias

glone       lone_pd 0 light_main 0 1n

ilone_pr    vddp lone_ipr    {ipr}
ilone_sf    vddp lone_isf    {isf}
ilone_diff  vddp lone_idiff  {idiff}
ilone_on    vddp lone_ion    {ion}
ilone_off   vddp lone_ioff   {ioff}
ilone_refr  vddp lone_irefr  {irefr}
ilone_mirr  vddp lone_imirr  {imirr}
ilone_base  vddp lone_ibase  {ibase}
ilone_buf   vddp lone_ibuf   {ibuf}

xlone_darst arst_in    0 0 vdig vdig lone_arst    sky130_fd_sc_hd__buf_2
xlone_dten  test_en_in 0 0 vdig vdig lone_test_en sky130_fd_sc_hd__buf_1
xlone_db0   b0_in      0 0 vdig vdig lone_b0      sky130_fd_sc_hd__buf_1
xlone_db1   b1_in      0 0 vdig vdig lone_b1      sky130_fd_sc_hd__buf_1
xlone_db2   b2_in      0 0 vdig vdig lone_b2      sky130_fd_sc_hd__buf_1
xlone_db3   b3_in      0 0 vdig vdig lone_b3      sky130_fd_sc_hd__buf_1
xlone_db4   b4_in      0 0 vdig vdig lone_b4      sky130_fd_sc_hd__buf_1
xlone_db5   b5_in      0 0 vdig vdig lone_b5      sky130_fd_sc_hd__buf_1
xlone_db6   b6_in      0 0 vdig vdig lone_b6      sky130_fd_sc_hd__buf_1
xlone_db7   b7_in      0 0 vdig vdig lone_b7      sky130_fd_sc_hd__buf_1
xlone_resp  lone_req_on lone_req_off lone_ack vdig 0             responder

.control
set wr_singlescale
set wr_vecnames
save vpdsrc#branch vidd#branch vidd_array#branch req_on req_off xpixel.vamp
+    xpixel.rst_mirr vb_mirr lone_req_on lone_req_off xlone.vamp xlone.rst_mirr
+    lone_vb_mirr
tran 20u 95m
let ipd = i(vpdsrc)
let idd = i(vidd)
let idd_array = i(vidd_array)
let req_on = v(req_on)
let req_off = v(req_off)
let vamp = v(xpixel.vamp)
let rst_mirr = v(xpixel.rst_mirr)
let vb_mirr = v(vb_mirr)
let lone_req_on = v(lone_req_on)
let lone_req_off = v(lone_req_off)
let lone_vamp = v(xlone.vamp)
let lone_rst_mirr = v(xlone.rst_mirr)
let lone_vb_mirr = v(lone_vb_mirr)
wrdata array_global.txt ipd idd idd_array req_on req_off vamp rst_mirr vb_mirr
+      lone_req_on lone_req_off lone_vamp lone_rst_mirr lone_vb_mirr

* expected events: window begin and end, least and most ON and OFF
setplot new
let row       = vector(5)
compose begin     values 0    15m 35m 55m 75m
compose finish    values 15m  35m 55m 75m 95m
compose on_least  values 0    0   1   1   0
compose on_most   values 0    0   1   1   0
compose off_least values 0    1   0   0   1
compose off_most  values 0    1   0   0   1
wrdata array_global_windows.txt begin finish on_least on_most off_least off_most
.endc
.end
