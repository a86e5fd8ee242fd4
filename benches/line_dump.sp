line_dump: vb_mirr after the array's coupling capacitors join it 175 mV away
* ============================================================================
* line_dump.sp    re-centring charge of the whole array on vb_mirr
* ============================================================================
* The array sits in reset, so every coupling capacitor hangs on vb_mirr.
* A further 16 383 x 200 fF is then moved by 175 mV against the line, up at
* 0.5 ms and back down at 2 ms, as a global change of light leaves every
* vmirr when the array re-centres. The line must settle within a tenth of
* rst_mirr.

.include benches/supplies.spice
.include cells/irolux_pixel.spice
.include cells/bias.spice
.include benches/responder.spice
.include benches/array_multiplier.spice

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff
+       vb_rst vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack  bias
rbase   ibase 0 1k

* ---------------------------------------------------------------- array
* every pixel of a 128 x 128 array, held in reset
xarray  pd 0 vdd req_on req_off vb_pr vb_cas vb_sf vb_diff vb_rst vb_on
+       vb_off vb_refr vb_mirr vdd 0                 irolux_pixel m=16384
iarray  pd 0 {16384*iph}

cw_vb_pr   vb_pr   0 0.1n
cw_vb_cas  vb_cas  0 0.1n
cw_vb_sf   vb_sf   0 0.1n
cw_vb_diff vb_diff 0 0.1n
cw_vb_rst  vb_rst  0 0.1n
cw_vb_on   vb_on   0 0.1n
cw_vb_off  vb_off  0 0.1n
cw_vb_refr vb_refr 0 0.1n
cw_vb_mirr vb_mirr 0 0.1n

* ---------------------------------------------------------------- the charge
cdump   vb_mirr far 3.28n
vfar    far 0 pwl(0 0 0.5m 0 0.501m 0.175 2m 0.175 2.001m 0)

.control
set wr_singlescale
set wr_vecnames
save vb_mirr far
tran 1u 3.5m
let vb_mirr = v(vb_mirr)
let far = v(far)
wrdata line_dump.txt vb_mirr far
.endc
.end
