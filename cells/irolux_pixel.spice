* ============================================================================
* irolux_pixel.spice    irolux pixel, photodiode to handshake
* ============================================================================

.subckt irolux_pixel pd ack arst req_on req_off vb_pr vb_cas vb_sf vb_diff
+ vb_rst vb_on vb_off vb_refr vb_mirr vdd vss

xphotodiode    pd vss                                      photodiode
xphotoreceptor pd vpr vpr vb_pr vb_cas vdd vss             photoreceptor
xpreamp        vpr vamp rst_mirr vb_mirr vdd vss           preamp
xbuffer        vamp vsf vsf vb_sf vdd vss                  buffer
xchange_amp    vsf vdiff vfg vfg rst_ca vb_diff vb_rst vdd vss change_amp
xcomparators   vdiff on off vb_on vb_off vdd vss           comparators
xhandshake     on off ack arst req_on req_off rst_ca rst_mirr vb_refr vdd vss
+              handshake
.ends irolux_pixel
