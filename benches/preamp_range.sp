preamp_range: preamp gain and vamp headroom in the buffer's input range
* ============================================================================
* preamp_range.sp    preamp gain and headroom at the corner
* ============================================================================
* The pixel's buffer input sits at the preamp centre set by the mirror
* servo. The centre is read after a real rst_mirr pulse, so the switch
* charge and the mismatch of the mirror and stack are in it. A replica
* buffer, swept on its own, gives the range of inputs that the buffer
* follows within 10 mV with its tail saturated (0.1 V).

.include benches/supplies.spice

xbias   ipr isf idiff ion ioff irefr imirr vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vddp 0 stack stack           bias
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
xbuf    vamp vsf vsf vb_sf vdd 0                                  buffer
xamp    vsf vdiff vfg vfg on off rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp
iph     pd 0 dc {iph} ac {iph}
* rst_mirr is low for .op and .ac, and pulses for 100 us in the transient
vrm     rst_mirr_in 0 pwl(0 0 100u 0 100.1u {vdd} 200u {vdd} 200.1u 0)
xrm     rst_mirr_in 0 0 vdd vdd rst_mirr sky130_fd_sc_hd__buf_1
vrc     rst_ca   0 0
* noiseless bench paths that set the floating nodes in .op
rdcm    xfront.xpreamp.vmirr vb_mirr 1e15 noisy=0
rdcc    vfg vdiff 1e15 noisy=0

* replica buffer with the same load, input swept
xrbuf   vin vrsf vrsf vb_sf vdd 0                                 buffer
xramp   vrsf vrdiff vrfg vrfg ron roff rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp
rdcr    vrfg vrdiff 1e15 noisy=0
vin     vin 0 1

.control
set wr_singlescale
set wr_vecnames
* centre after a real reset pulse
tran 10u 3m
meas tran centre find v(vamp) at=3m
meas tran held find v(xfront.xpreamp.vmirr) at=3m
meas tran reference find v(vb_mirr) at=3m
let offset = 1000*(held - reference)
echo "preamp_centre_v = $&centre"
echo "preamp_vmirr_offset_mv = $&offset"
set centre_text = "$&centre"

op

* gains per e-fold of photocurrent at 10 Hz, above the high-pass corner
* that the off switch leaves on vmirr at 70 C
ac lin 1 10 10
let vpr_gain  = mag(v(vpr))
let vamp_gain = mag(v(vamp))
let preamp_gain = vamp_gain/vpr_gain
echo "preamp_vpr_v_per_efold = $&vpr_gain"
echo "preamp_vamp_v_per_efold = $&vamp_gain"
echo "preamp_gain = $&preamp_gain"
set gain_text = "$&vamp_gain"

* replica buffer transfer
dc vin 0.3 1.98 10m
let follow = v(vrsf)
let tail = v(xrbuf.tail)
wrdata preamp_follow.txt follow tail
setplot new
let row  = vector(1)
let centre = $centre_text
let gain   = $gain_text
wrdata preamp_centre.txt centre gain
.endc
.end
