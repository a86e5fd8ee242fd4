* ============================================================================
* irolux.spice    irolux IP top, pixel with test DAC and bias
* ============================================================================

.subckt irolux pd b0 b1 b2 b3 b4 b5 b6 b7 test_en ack arst req_on req_off
+ ipr isf idiff ion ioff irefr imirr ibuf ibase vdd vddp vss

xpixel  pd ack arst req_on req_off vb_pr vb_cas vb_sf vb_diff vb_rst vb_on
+       vb_off vb_refr vb_mirr vdd vss                       irolux_pixel
xdac    b0 b1 b2 b3 b4 b5 b6 b7 test_en ibase pd vddp vss    dac
xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp vss stack stack    bias
.ends irolux
