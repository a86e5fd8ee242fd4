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

* ---------------------------------------------------------------- multiplier
* ngspice hands an instance's m down only into subcircuits that the deck
* also calls with an m of their own. Any other subcircuit silently drops m
* when it has parameters (every kit device) and stops the run when it has
* none. So every subcircuit below array_rest is called with m = 1 once,
* inside array_rest or here on ground, and a new device type in the pixel
* must be added here. The schematic pixel (signoff sim --schematic) is a
* hierarchy of blocks that no line calls with m, so ngspice stops on it;
* the array testbenches run on the extracted pixel.
xarm_nfet    0 0 0 0 sky130_fd_pr__nfet_01v8      w=2  l=2
+            ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xarm_pfet    0 0 0 0 sky130_fd_pr__pfet_01v8      w=2  l=2
+            ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xarm_lvt     0 0 0 0 sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.5
+            ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xarm_hvt     0 0 0 0 sky130_fd_pr__pfet_01v8_hvt  w=1  l=0.15
+            ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xarm_nthick  0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4
+            ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xarm_pthick  0 0 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1  l=4
+            ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xarm_mim     0 0     sky130_fd_pr__cap_mim_m3_1   w=5.4 l=5.4 m=1
xarm_diode   0 0     sky130_fd_pr__model__parasitic__diode_ps2dn area=9 perim=12 m=1
xarm_or2     0 0 0 0 0 0 0 sky130_fd_sc_hd__or2_1 m=1
xarm_buf     0 0 0 0 0 0   sky130_fd_sc_hd__buf_1 m=1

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
