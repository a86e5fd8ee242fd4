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

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack           bias
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
xbuf    vamp vsf vsf vb_sf vdd 0                                  buffer
xamp    vsf vdiff vfg vfg on off rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp
* a 2% step of photocurrent at 3.5 ms gives the gains
iph     pd 0 pwl(0 {iph} 3.5m {iph} 3.51m {1.02*iph})
* rst_mirr holds vmirr at its reference for the operating point and falls
* at 200 us through a standard cell; rst_ca holds both change amplifiers in
* reset, where their input is the same virtual ground as in operation
vrm     rst_mirr_in 0 pwl(0 {vdd} 200u {vdd} 200.1u 0)
xrm     rst_mirr_in 0 0 vdd vdd rst_mirr sky130_fd_sc_hd__buf_1
vrc     rst_ca   0 {vdd}

* replica buffer with the same load, input swept
xrbuf   vin vrsf vrsf vb_sf vdd 0                                 buffer
xramp   vrsf vrdiff vrfg vrfg ron roff rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp
vin     vin 0 1

.control
set wr_singlescale
set wr_vecnames
* centre after a real reset pulse, then the gains of a 2% step. An .op and
* .ac at the end of the transient landed two mismatch samples on a false
* photoreceptor operating point, so the gains come from the transient. The
* coupling onto vmirr is read 100 us after the step, before the switch
* junction drains it at 70 C, and the stack's gain from vmirr to vamp 4 ms
* after it, when the stack has settled at ss_cold.
tran 10u 7.5m
meas tran centre find v(vamp) at=3.45m
meas tran held find v(xfront.xpreamp.vmirr) at=3.45m
meas tran reference find v(vb_mirr) at=3.45m
let offset = 1000*(held - reference)
echo "preamp_centre_v = $&centre"
echo "preamp_vmirr_offset_mv = $&offset"
set centre_text = "$&centre"

meas tran vpr_before find v(vpr) at=3.45m
meas tran vpr_after find v(vpr) at=3.6m
meas tran mirr_before find v(xfront.xpreamp.vmirr) at=3.45m
meas tran mirr_after find v(xfront.xpreamp.vmirr) at=3.6m
meas tran mirr_late find v(xfront.xpreamp.vmirr) at=7.5m
meas tran amp_late find v(vamp) at=7.5m
let efold = ln(1.02)
let vpr_gain = (vpr_after - vpr_before)/efold
let coupling = (mirr_after - mirr_before)/(vpr_after - vpr_before)
let stack_gain = (amp_late - centre)/(mirr_late - mirr_before)
let preamp_gain = coupling*stack_gain
let vamp_gain = preamp_gain*vpr_gain
echo "preamp_vpr_v_per_efold = $&vpr_gain"
echo "preamp_coupling = $&coupling"
echo "preamp_vamp_v_per_efold = $&vamp_gain"
echo "preamp_gain = $&preamp_gain"
set gain_text = "$&vamp_gain"

* replica buffer transfer, swept down from the top: swept up from below
* its tail's threshold, one mismatch sample stayed on a false solution with
* its output near 0 V up to 1.6 V
dc vin 1.98 0.3 -10m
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
