dac_check    test-current DAC leakage, gain and steps
* ============================================================================
* dac_check.sp    test-current DAC static checks
* ============================================================================

* ---------------------------------------------------------------- supplies
vsup   vddp   0     {vdd}
vidd   vddp   vdac  0
Ibase  vddp   ibase 10n
vpd    pd     0     0.45

* ---------------------------------------------------------------- inputs
* Each bit source takes bit k of the code voltage. One dc sweep then walks
* the codes through the real input buffers.
vcode  code   0     0
vten   ten    0     0
bin0   in0    0     v = {vdd}*(floor(v(code)+0.5)       - 2*floor((v(code)+0.5)/2))
bin1   in1    0     v = {vdd}*(floor((v(code)+0.5)/2)   - 2*floor((v(code)+0.5)/4))
bin2   in2    0     v = {vdd}*(floor((v(code)+0.5)/4)   - 2*floor((v(code)+0.5)/8))
bin3   in3    0     v = {vdd}*(floor((v(code)+0.5)/8)   - 2*floor((v(code)+0.5)/16))
bin4   in4    0     v = {vdd}*(floor((v(code)+0.5)/16)  - 2*floor((v(code)+0.5)/32))
bin5   in5    0     v = {vdd}*(floor((v(code)+0.5)/32)  - 2*floor((v(code)+0.5)/64))
bin6   in6    0     v = {vdd}*(floor((v(code)+0.5)/64)  - 2*floor((v(code)+0.5)/128))
bin7   in7    0     v = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))

xb0    in0    0 0 vddp vddp b0      sky130_fd_sc_hd__buf_1
xb1    in1    0 0 vddp vddp b1      sky130_fd_sc_hd__buf_1
xb2    in2    0 0 vddp vddp b2      sky130_fd_sc_hd__buf_1
xb3    in3    0 0 vddp vddp b3      sky130_fd_sc_hd__buf_1
xb4    in4    0 0 vddp vddp b4      sky130_fd_sc_hd__buf_1
xb5    in5    0 0 vddp vddp b5      sky130_fd_sc_hd__buf_1
xb6    in6    0 0 vddp vddp b6      sky130_fd_sc_hd__buf_1
xb7    in7    0 0 vddp vddp b7      sky130_fd_sc_hd__buf_1
xten   ten    0 0 vddp vddp test_en sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- DAC
xdac   b0 b1 b2 b3 b4 b5 b6 b7 test_en ibase pd vdac 0 dac

.control
* ---------------------------------------------------------------- test_en low
* All bits are set, to hang every unit on sum behind the open switch.
alter vcode dc = 255
dc vpd 0.35 0.55 0.1
if length(v(pd)) = 3
  let off_pa = vecmax(abs(i(vpd)))*1e12
  let idd_pa = i(vidd)[1]*1e12
  echo "dac_off_pa = $&off_pa"
  echo "dac_idd_off_pa = $&idd_pa"
end

* ---------------------------------------------------------------- test_en high
* codes 0 to 64 at pd = 0.35, 0.45 and 0.55 V (195 points)
let high = v(vddp)[0]
alter vten dc = high
dc vcode 0 64 1 vpd 0.35 0.55 0.1
if length(v(pd)) = 195
  let ipd = -i(vpd)
  let err = abs(ipd/(1e-8*(1 + v(code)/256)) - 1)*100
  let gain_err = vecmax(err)
  let gain_err_nom = vecmax(err[65,129])
  echo "dac_gain_err_pct = $&gain_err"
  echo "dac_gain_err_nom_pct = $&gain_err_nom"

  * Steps are in % of the ideal LSB. The sweep restarts at code 0 for each
  * pd, and the two steps across a restart are masked.
  let lsb = 1e-8/256
  let wrap = v(code)[1,194] eq 0
  let step = (ipd[1,194] - ipd[0,193])/lsb*100
  let step_min = vecmin(step + wrap*1e6)
  let step_max = vecmax(step - wrap*1e6)
  let down = mean((step lt 0)*(1 - wrap))*length(step)
  echo "dac_step_min_pct = $&step_min"
  echo "dac_step_max_pct = $&step_max"
  echo "dac_steps_down = $&down"

  let idd_on = i(vidd)[65]*1e9
  echo "dac_idd_on_na = $&idd_on"
end
.endc

.end
