* ============================================================================
* array_setup.spice    irolux under test inside a 128 x 128 array
* ============================================================================
* The deck supplies what pixel_setup.spice asks for and the array's light
* on light_main, one volt for each nanoampere of photocurrent.

.include benches/pixel_setup.spice

* ---------------------------------------------------------------- array size
* The other 16 383 pixels. A deck that lights a second group apart sets
* rest_second and includes array_second.spice, and the main group shrinks
* to match. The second group has an include of its own because ngspice
* stops on an instance with m = 0 (BSIM4 parameter check) and, with .if in
* the deck, loses the kit's parameters.
.param rest_second = 0
.param rest_main   = {16383 - rest_second}

* ---------------------------------------------------------------- one array pixel
* Every element in here is multiplied by the instance's m: the photocurrent,
* the arst driver and the responder with the pixel. The copies share one
* mismatch draw. test_en is absent because these pixels carry no DAC.
.subckt array_rest light arst_in vb_pr vb_cas vb_sf vb_diff vb_rst vb_on
+ vb_off vb_refr vb_mirr vdd vdig vss

xpixel  pd ack arst req_on req_off vb_pr vb_cas vb_sf vb_diff vb_rst vb_on
+       vb_off vb_refr vb_mirr vdd vss                       irolux_pixel m=1
gph     pd vss light vss 1n
xdarst  arst_in vss vss vdig vdig arst                       sky130_fd_sc_hd__buf_2 m=1
xresp   req_on req_off ack vdig vss                          responder m=1
.ends array_rest

* ---------------------------------------------------------------- array
* The array's own supply current flows through vidd_array.
xrest_main   light_main arst_in vb_pr vb_cas vb_sf vb_diff vb_rst vb_on vb_off
+            vb_refr vb_mirr vdd_array vdig 0   array_rest m={rest_main}
vidd_array   vdd vdd_array 0

.include benches/array_multiplier.spice

* ---------------------------------------------------------------- bias line routing
cw_vb_pr    vb_pr    0  0.1n
cw_vb_cas   vb_cas   0  0.1n
cw_vb_sf    vb_sf    0  0.1n
cw_vb_diff  vb_diff  0  0.1n
cw_vb_rst   vb_rst   0  0.1n
cw_vb_on    vb_on    0  0.1n
cw_vb_off   vb_off   0  0.1n
cw_vb_refr  vb_refr  0  0.1n
cw_vb_mirr  vb_mirr  0  0.1n
