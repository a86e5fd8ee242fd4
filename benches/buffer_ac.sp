buffer_ac: cut-off of the low-pass buffer with its real load
* ============================================================================
* buffer_ac.sp    buffer cut-off frequency
* ============================================================================

.include benches/supplies.spice

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack           bias
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
xbuf    vamp vsf vsf vb_sf vdd 0                                  buffer
xamp    vsf vdiff vfg vfg on off rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp

* photocurrent with a small-signal part, so vamp is driven by the stack
iph     pd 0 dc {iph} ac {iph}

vrm     rst_mirr 0 {vdd}
vrc     rst_ca   0 0
rdc     vfg vdiff 1e15 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let vin  = v(vamp)
let vout = v(vsf)
echo "buffer_ac_vamp_v = $&vin"
echo "buffer_ac_vsf_v = $&vout"

ac dec 40 0.01 100k
let response = v(vsf)/v(vamp)
let response_real = real(response)
let response_imag = imag(response)
wrdata buffer_ac.txt response_real response_imag
.endc
.end
