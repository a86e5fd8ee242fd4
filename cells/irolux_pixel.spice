* ============================================================================
* irolux_pixel.spice    irolux pixel, photodiode to handshake
* ============================================================================

.subckt irolux_pixel pd ack arst req_on req_off vb_pr vb_cas vb_sf vb_diff
+ vb_rst vb_on vb_off vb_refr vb_mirr vdd vss

xphotodiode pd vss                                                photodiode
xfront      pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd vss front
xbuffer     vamp vsf vsf vb_sf vdd vss                            buffer
xamp        vsf vdiff vfg vfg on off rst_ca vb_diff vb_rst vb_on vb_off vdd vss
+           amp
xhandshake  on off ack arst req_on req_off rst_ca rst_mirr vb_refr vdd vss
+           handshake

.ends irolux_pixel
