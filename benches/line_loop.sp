line_loop: loop gain of every bias line buffer with the array on its line
* ============================================================================
* line_loop.sp    bias line buffer loop gains, array load
* ============================================================================
* The bias generator's own lines are left on spare nodes. Each array line is
* driven by a second copy of its line cell, opened between the replica's
* drain and the follower's input, a high-impedance gate. The array sits in
* reset, so every coupling capacitor hangs on vb_mirr, its heaviest load.

.include benches/supplies.spice
.include cells/irolux_pixel.spice
.include cells/bias.spice
.include benches/responder.spice
.include benches/array_multiplier.spice

* ---------------------------------------------------------------- bias generator
xbias   ipr isf idiff ion ioff irefr imirr ibuf spare_pr spare_cas spare_sf
+       spare_diff spare_rst spare_on spare_off spare_refr spare_mirr
+       vdd vddp 0 stack stack                                  bias

* ---------------------------------------------------------------- array
* every pixel of a 128 x 128 array, held in reset
xarray  pd 0 vdd req_on req_off vb_pr vb_cas vb_sf vb_diff vb_rst vb_on
+       vb_off vb_refr vb_mirr vdd 0                 irolux_pixel m=16384
iarray  pd 0 {16384*iph}

* line routing across the array
cw_vb_pr   vb_pr   0 0.1n
cw_vb_cas  vb_cas  0 0.1n
cw_vb_sf   vb_sf   0 0.1n
cw_vb_diff vb_diff 0 0.1n
cw_vb_rst  vb_rst  0 0.1n
cw_vb_on   vb_on   0 0.1n
cw_vb_off  vb_off  0 0.1n
cw_vb_refr vb_refr 0 0.1n
cw_vb_mirr vb_mirr 0 0.1n

* ---------------------------------------------------------------- lines under test
* The pFET tails and the servo's gate are taken from inside the bias
* generator by their hierarchical names.
xpr     ipr     x_pr   in_pr   vb_pr   ibuf vdd  0          pr_line
xcas    vb_pr   x_cas  in_cas  vb_cas  xbias.tp vdd vddp 0   cas_line
xsf     isf     x_sf   in_sf   vb_sf   xbias.tp vddp 0       sf_line
xdiff   idiff   x_diff in_diff vb_diff ibuf vdd  0          diff_line
xrst    vb_diff x_rst  in_rst  vb_rst  xbias.tp vdd vddp 0   rst_line
xon     ion     x_on   in_on   vb_on   ibuf vdd  0          on_line
xoff    ioff    x_off  in_off  vb_off  ibuf vdd  0          off_line
xrefr   irefr   x_refr in_refr vb_refr ibuf vdd  0          refr_line
xmirr   xbias.vgm x_mirr in_mirr vb_mirr xbias.tp vddp 0     mirr_line

vo_pr   in_pr   x_pr   dc 0 ac 0
vo_cas  in_cas  x_cas  dc 0 ac 0
vo_sf   in_sf   x_sf   dc 0 ac 0
vo_diff in_diff x_diff dc 0 ac 0
vo_rst  in_rst  x_rst  dc 0 ac 0
vo_on   in_on   x_on   dc 0 ac 0
vo_off  in_off  x_off  dc 0 ac 0
vo_refr in_refr x_refr dc 0 ac 0
vo_mirr in_mirr x_mirr dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
foreach line pr cas sf diff rst on off refr mirr
  let level = v(vb_{$line})
  echo "line_vb_{$line}_v = $&level"
end

* one loop at a time
foreach line pr cas sf diff rst on off refr mirr
  alter vo_{$line} acmag = 1
  ac dec 20 0.1 100meg
  let loop = -v(x_{$line})/v(in_{$line})
  let loop_real = real(loop)
  let loop_imag = imag(loop)
  wrdata loop_{$line}.txt loop_real loop_imag
  alter vo_{$line} acmag = 0
end
.endc
.end
