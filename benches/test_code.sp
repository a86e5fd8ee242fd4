test_code: threshold by test code against threshold by photocurrent, 10 nA
* ============================================================================
* test_code.sp    DAC staircase against photocurrent staircase
* ============================================================================
* Both staircases step the same code every 1 ms from code_start: with the
* DAC on a dark photodiode (test_en high) and with bench photocurrent of
* ibase (1 + code/256) (test_en low). The threshold of either is the
* relative change of current from the start to the code at the first
* event: (code - code_start)/(256 + code_start) for ON and the negative
* of it for OFF. The latency adds the same codes to both, so it cancels.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- staircase
.param use_dac    = 1
.param code_start = 0
.param code_dir   = 1
.param t_first    = 14m
.param t_code     = 1m
.param t_edge     = 10u
.func steps(t)    {floor(max(t - t_first, 0)/t_code)}
.func ramp(t)     {min((max(t - t_first, 0)/t_code - steps(t))*t_code/t_edge, 1)}
.func reached(t)  {t < t_first ? 0 : steps(t) + ramp(t)}
.func code(t)     {code_start + code_dir*(t < t_first ? 0 : steps(t) + 1)}
.func before(t)   {code_start + code_dir*(t < t_first ? 0 : steps(t))}
.func bit(c, k)   {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func level(t, k) {bit(before(t), k) + (bit(code(t), k) - bit(before(t), k))*(t < t_first ? 0 : ramp(t))}

bb0     b0_in 0 v = {vdd}*level(time, 0)
bb1     b1_in 0 v = {vdd}*level(time, 1)
bb2     b2_in 0 v = {vdd}*level(time, 2)
bb3     b3_in 0 v = {vdd}*level(time, 3)
bb4     b4_in 0 v = {vdd}*level(time, 4)
bb5     b5_in 0 v = {vdd}*level(time, 5)
bb6     b6_in 0 v = {vdd}*level(time, 6)
bb7     b7_in 0 v = {vdd}*level(time, 7)
vten    test_en_in 0 {vdd*use_dac}
biph    pdsrc 0 i = {(1 - use_dac)*ibase}*(1 + (code_start + code_dir*reached(time))/256)
vpdsrc  pd pdsrc 0
varst   arst_in    0 pwl(0 {vdd} 0.5m {vdd} 0.51m 0)

.control
set wr_singlescale
set wr_vecnames
* DAC and light staircases, ON from code 0 and OFF from code 48
let k = 0
while k < 4
  if k = 0
    alterparam use_dac = 1
    alterparam code_start = 0
    alterparam code_dir = 1
    set table = test_code_dac_on.txt
  end
  if k = 1
    alterparam use_dac = 0
    set table = test_code_light_on.txt
  end
  if k = 2
    alterparam use_dac = 1
    alterparam code_start = 48
    alterparam code_dir = -1
    set table = test_code_dac_off.txt
  end
  if k = 3
    alterparam use_dac = 0
    set table = test_code_light_off.txt
  end
  reset
  tran 20u 54m
  let req_on  = v(req_on)
  let req_off = v(req_off)
  let b0 = v(b0_in)
  let b1 = v(b1_in)
  let b2 = v(b2_in)
  let b3 = v(b3_in)
  let b4 = v(b4_in)
  let b5 = v(b5_in)
  let b6 = v(b6_in)
  let b7 = v(b7_in)
  wrdata $table req_on req_off b0 b1 b2 b3 b4 b5 b6 b7
  let k = k + 1
end
.endc
.end
