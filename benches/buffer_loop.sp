buffer_loop: follower loop gain, loop opened at the inverting input
* ============================================================================
* buffer_loop.sp    buffer follower loop gain and phase margin
* ============================================================================

.include benches/supplies.spice

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack           bias
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
xbuf    vamp vsf vfb vb_sf vdd 0                                  buffer
xamp    vsf vdiff vfg vfg on off rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp
iph     pd 0 {iph}

* preamp held at its centre, change amplifier released
vrm     rst_mirr 0 {vdd}
vrc     rst_ca   0 0
* noiseless bench path that sets vfg in .op and is open above 1 mHz
rdc     vfg vdiff 1e15 noisy=0

* loop opened at the high-impedance inverting input
vinj    vfb vsf dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let vin  = v(vamp)
let vout = v(vsf)
echo "buffer_loop_vamp_v = $&vin"
echo "buffer_loop_vsf_v = $&vout"

ac dec 20 0.01 10meg
let loop = -v(vsf)/v(vfb)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
