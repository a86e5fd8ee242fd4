pr_loop: photoreceptor loop gain, loop opened at the gate of M_fb
* ============================================================================
* pr_loop.sp    photoreceptor loop gain and phase margin
* ============================================================================

.include benches/supplies.spice

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack           bias
xpd     pd 0                                                      photodiode
* loads: the preamp on vpr, the DAC switched off on pd
xfront  pd vpr vfb vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
vrm     rst_mirr 0 0
xdac    0 0 0 0 0 0 0 0 0 ibase pd vddp 0                         dac

* photocurrent out of pd
iph     pd 0 {iph}

* loop opened at a high-impedance gate
vinj    vfb vpr dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let vpd  = v(pd)
let vvpr = v(vpr)
echo "pr_loop_pd_v = $&vpd"
echo "pr_loop_vpr_v = $&vvpr"

ac dec 20 1 10g
let loop = -v(vpr)/v(vfb)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
