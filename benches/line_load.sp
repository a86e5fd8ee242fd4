line_load: vb_rst and vb_mirr under 50 nA of load, sourced and sunk
* ============================================================================
* line_load.sp    DC load regulation of the reset-level lines
* ============================================================================
* vb_rst takes the junction current of the change amplifiers' switches, and
* vb_mirr the re-centring charge of every pixel; each must hold within 1 mV
* while 50 nA is drawn from it or pushed into it.

.include benches/supplies.spice
.include cells/bias.spice

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff
+       vb_rst vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack  bias

* the test DAC's base current has nowhere else to go here
rbase   ibase 0 1k

* loads, set one at a time below
iload_rst  vb_rst  0 0
iload_mirr vb_mirr 0 0

.control
op
let rst = v(vb_rst)
let mirr = v(vb_mirr)
echo "line_load_vb_rst_v = $&rst"
echo "line_load_vb_mirr_v = $&mirr"
* the generator's own supply currents, its bench inputs included on vddp
let from_vdd = -1e6*i(vdd)
let from_vddp = -1e6*i(vddp)
echo "bias_vdd_ua = $&from_vdd"
echo "bias_vddp_ua = $&from_vddp"
* each op opens a plot of its own, so the unloaded levels are kept as text
set rst = "$&rst"
set mirr = "$&mirr"

* current drawn from the line (sourced by it), then pushed into it (sunk)
alter iload_rst dc = 50n
op
let d = 1000*(v(vb_rst) - $rst)
echo "vb_rst_source_mv = $&d"
alter iload_rst dc = -50n
op
let d = 1000*(v(vb_rst) - $rst)
echo "vb_rst_sink_mv = $&d"
alter iload_rst dc = 0

alter iload_mirr dc = 50n
op
let d = 1000*(v(vb_mirr) - $mirr)
echo "vb_mirr_source_mv = $&d"
alter iload_mirr dc = -50n
op
let d = 1000*(v(vb_mirr) - $mirr)
echo "vb_mirr_sink_mv = $&d"
.endc
.end
