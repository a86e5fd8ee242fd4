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

* ---------------------------------------------------------------- wire loads
* estimates for the nets between drawn cells
cw_pd       pd       vss 1f
cw_vamp     vamp     vss 2f
cw_vsf      vsf      vss 2f
cw_on       on       vss 1f
cw_off      off      vss 1f
cw_rst_ca   rst_ca   vss 3f
cw_rst_mirr rst_mirr vss 3f
.ends irolux_pixel
