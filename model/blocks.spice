* ============================================================================
* blocks.spice    block characterisation for the real-number model
* ============================================================================
* Included by model/extract.py after the corner's models, the cell
* netlists, the kit's standard cells, benches/supplies.spice and
* benches/responder.spice. The chain is the pixel's own, photodiode to
* handshake, so each block sees its real source, load and reset edges.

* ---------------------------------------------------------------- bias
xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack           bias

* ---------------------------------------------------------------- chain
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
xbuf    vamp vsf vsf vb_sf vdd 0                                  buffer
xamp    vsf vdiff vfg vfg on off rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp

* ---------------------------------------------------------------- light
* the ramp testbench's stimulus, with a small-signal part for the .ac
.param ramp_rate  = 0.005
.param ramp_start = 14m
.param ramp_dir   = 1
biph    pdsrc 0 i = {iph}*exp({ramp_dir}*{ramp_rate}*1000*max(time-{ramp_start}, 0))
iac     pdsrc 0 dc 0 ac {iph}
vpdsrc  pd pdsrc 0

* dark current at a typical pd level
xdark   pdark 0 photodiode
vdark   pdark 0 0.45

* ---------------------------------------------------------------- handshake
* The pixel's own handshake and a fast responder release rst_mirr and
* rst_ca, because the edge of rst_ca sets the switch charge left on vfg.
.param arst_end = 0.5m
vain    arst_in 0 pwl(0 {vdd} {arst_end} {vdd} {arst_end + 10n} 0)
xadrv   arst_in 0 0 vdig vdig arst sky130_fd_sc_hd__buf_2
xhs     on off ack arst req_on req_off rst_ca rst_mirr vb_refr vdd 0 handshake
xresp   req_on req_off ack vdig 0 responder
