servo_loop: mirror-current servo loop gain, loop opened at the error amplifier
* ============================================================================
* servo_loop.sp    preamp mirror servo loop gain and phase margin
* ============================================================================

.include benches/supplies.spice

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack sense           bias
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
iph     pd 0 {iph}
vrm     rst_mirr 0 {vdd}

* loop opened at the high-impedance input of the error amplifier
vinj    sense stack dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let stack_v  = v(stack)
let mirror_i = 1e9*@m.xbias.xmirr.xcopy.msky130_fd_pr__pfet_01v8[id]
echo "servo_stack_v = $&stack_v"
echo "servo_mirror_na = $&mirror_i"

ac dec 20 0.01 100meg
let loop = -v(stack)/v(sense)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
