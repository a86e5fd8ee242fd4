ca_loop: change amplifier loop gain, loop opened at the amplifier gate
* ============================================================================
* ca_loop.sp    change amplifier loop gain and phase margin
* ============================================================================

.include benches/supplies.spice

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack           bias
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
xbuf    vamp vsf vsf vb_sf vdd 0                                  buffer
xamp    vsf vdiff vfg vfb on off rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp
iph     pd 0 {iph}

vrm     rst_mirr 0 {vdd}
vrc     rst_ca   0 0
* noiseless bench path that sets vfg in .op and is open above 1 mHz
rdc     vfg vdiff 1e15 noisy=0

* loop opened at the high-impedance amplifier gate
vinj    vfb vfg dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let vres = v(vdiff)
echo "ca_loop_vdiff_v = $&vres"

* from 100 Hz: below about 1 Hz the reset switch junction, not C2, sets vfg
ac dec 20 100 1g
let loop = -v(vfg)/v(vfb)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
