* ============================================================================
* pixel_setup.spice    irolux under test, input drivers and responder
* ============================================================================
* The deck supplies arst_in, test_en_in, b0_in to b7_in and the
* photocurrent out of pd.

* Where a configuration lists dac and bias as cells, its own copies replace
* these; the drawn core's configuration simulates them from these files.
.include cells/irolux_pixel.spice
.include cells/dac.spice
.include cells/bias.spice
.include benches/responder.spice

* the pixel, test DAC and bias generator of the irolux top, with the
* pixel's own supply current through vidd
xpixel  pd ack arst req_on req_off vb_pr vb_cas vb_sf vb_diff vb_rst vb_on
+       vb_off vb_refr vb_mirr vdd_pixel 0                       irolux_pixel
vidd    vdd vdd_pixel 0
xdac    b0 b1 b2 b3 b4 b5 b6 b7 test_en ibase pd vddp 0          dac
xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack      bias

* ---------------------------------------------------------------- input drivers
xdarst  arst_in    0 0 vdig vdig arst    sky130_fd_sc_hd__buf_2
xdten   test_en_in 0 0 vdig vdig test_en sky130_fd_sc_hd__buf_1
xdb0    b0_in      0 0 vdig vdig b0      sky130_fd_sc_hd__buf_1
xdb1    b1_in      0 0 vdig vdig b1      sky130_fd_sc_hd__buf_1
xdb2    b2_in      0 0 vdig vdig b2      sky130_fd_sc_hd__buf_1
xdb3    b3_in      0 0 vdig vdig b3      sky130_fd_sc_hd__buf_1
xdb4    b4_in      0 0 vdig vdig b4      sky130_fd_sc_hd__buf_1
xdb5    b5_in      0 0 vdig vdig b5      sky130_fd_sc_hd__buf_1
xdb6    b6_in      0 0 vdig vdig b6      sky130_fd_sc_hd__buf_1
xdb7    b7_in      0 0 vdig vdig b7      sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- array acknowledge
xresp   req_on req_off ack vdig 0                             responder
