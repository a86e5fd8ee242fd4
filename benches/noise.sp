noise: photoreceptor, preamp and buffer noise in log-e units
* ============================================================================
* noise.sp    front-end noise estimate at an 18 Hz cut-off
* ============================================================================
* This is a .noise estimate: the pixel is held at its operating point,
* with both floating nodes released and set by noiseless bench paths.

.include benches/supplies.spice
.param tnoise = 300.15

xbias   ipr isf idiff ion ioff irefr imirr ibuf vb_pr vb_cas vb_sf vb_diff vb_rst
+       vb_on vb_off vb_refr vb_mirr vdd vddp 0 stack stack           bias
xpd     pd 0                                                      photodiode
xfront  pd vpr vpr vamp rst_mirr vb_pr vb_cas vb_mirr vdd 0        front
xbuf    vamp vsf vsf vb_sf vdd 0                                  buffer
xamp    vsf vdiff vfg vfg on off rst_ca vb_diff vb_rst vb_on vb_off vdd 0 amp
xdac    0 0 0 0 0 0 0 0 0 ibase pd vddp 0                         dac

iph     pd 0 dc {iph} ac {iph}

* shot noise of the photocurrent: the thermal noise of R = 2 kT/(q I),
* copied into pd, has the density 2 q I
rshot   nshot 0 {2*1.380649e-23*tnoise/1.602177e-19/iph}
vshot   nshot 0 0
fshot   pd 0 vshot 1

vrm     rst_mirr 0 0
vrc     rst_ca   0 0
rdcm    xfront.xpreamp.vmirr vb_mirr 1e15 noisy=0
rdcc    vfg vdiff 1e15 noisy=0

.control
set wr_singlescale
set wr_vecnames
* I_sf for an 18 Hz cut-off, by bisection on a log scale
let low  = 1e-12
let high = 100e-12
let count = 0
while count < 10
  let mid = sqrt(low*high)
  alterparam isf = $&mid
  reset
  op
  ac dec 20 0.1 10k
  let response = db(v(vsf)/v(vamp))
  let flat = response[0]
  meas ac fcut when response=flat-3 fall=1
  if fcut > 18
    let high = mid
  else
    let low = mid
  end
  let count = count + 1
  destroy all
end
let isf18 = sqrt(low*high)
alterparam isf = $&isf18
reset
op

* response of the buffer at that I_sf, for the cut-off check
ac dec 40 0.1 10k
let response = v(vsf)/v(vamp)
let response_real = real(response)
let response_imag = imag(response)
wrdata noise_cutoff.txt response_real response_imag

* gain from ln(I) to vsf at low frequency
ac dec 10 0.1 1
let slope = mag(v(vsf)[0])
echo "noise_gain_v = $&slope"
set slope_text = "$&slope"
echo "noise_isf_a = $&isf18"

noise v(vsf) iph dec 20 0.1 100k
* the integrated noise is the current plot after the analysis
let rms = onoise_total
echo "noise_vsf_v = $&rms"
set rms_text = "$&rms"
setplot new
let row   = vector(1)
let rms   = $rms_text
let slope = $slope_text
wrdata noise.txt rms slope
.endc
.end
