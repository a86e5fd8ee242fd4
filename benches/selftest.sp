selftest: self-test sequencer on the transistor pixel, then DAC staircases and single code steps
* ============================================================================
* selftest.sp    self-test sequencer against staircases and single code steps
* ============================================================================
* The photodiode is dark, so the test DAC is its only current. The sequencer
* runs in Icarus through d_cosim until t_stairs, and the bench then drives
* the pixel's inputs for the DAC staircases of test_code.sp, and for single
* code steps about the codes that the sequencer found.

.include benches/supplies.spice
.include benches/pixel_setup.spice

* ---------------------------------------------------------------- phases
* With the sequencer's default timing, done rises at 432.3 ms, before
* t_stairs. Each staircase steps first at t_lead, well after rst_ca has
* released on any pixel of the mismatch spread.
.param t_clock   = 100u
.param t_stairs  = 433m
.param t_phase   = 39m
.param t_lead    = 13m
.param t_code    = 1m
.param t_edge    = 10u
.param stair_on  = {t_stairs}
.param stair_off = {t_stairs + t_phase}

* Single code steps: each trial pulses arst, steps the code 13 ms after the
* release and leaves 10.5 ms for the event, as a tester would step by hand.
.param t_trial   = 24m
.param t_step    = 13.5m
.param steps_on  = {t_stairs + 2*t_phase}
.param steps_off = {steps_on + 4*t_trial}
.param t_end     = {steps_off + 4*t_trial}

* ---------------------------------------------------------------- sequencer
* Each clock edge takes half a period: with 1 us edges the run took 2.6
* times as many time steps.
vclk    clk       0 pulse(0 {vdd} 0 {t_clock/2} {t_clock/2} 0 {t_clock} {floor(t_stairs/t_clock)})
vrstn   rst_n     0 pwl(0 0 0.2m 0 0.201m {vdd})
vstart  start     0 pwl(0 0 0.3m 0 0.301m {vdd})
voff1st off_first 0 0

aseqin  [clk rst_n start off_first req_on req_off]
+       [seq_clk seq_rst_n seq_start seq_off_first seq_req_on seq_req_off] pin_in
aseq    [seq_clk seq_rst_n seq_start seq_off_first seq_req_on seq_req_off]
+       [seq_ack seq_arst seq_test_en
+        seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0
+        seq_on7 seq_on6 seq_on5 seq_on4 seq_on3 seq_on2 seq_on1 seq_on0
+        seq_off7 seq_off6 seq_off5 seq_off4 seq_off3 seq_off2 seq_off1 seq_off0
+        seq_done seq_pass] selftest
aseqout [seq_arst seq_test_en
+        seq_code7 seq_code6 seq_code5 seq_code4 seq_code3 seq_code2 seq_code1 seq_code0
+        seq_on7 seq_on6 seq_on5 seq_on4 seq_on3 seq_on2 seq_on1 seq_on0
+        seq_off7 seq_off6 seq_off5 seq_off4 seq_off3 seq_off2 seq_off1 seq_off0
+        seq_done seq_pass]
+       [arst_out test_en_out
+        code7 code6 code5 code4 code3 code2 code1 code0
+        code_on7 code_on6 code_on5 code_on4 code_on3 code_on2 code_on1 code_on0
+        code_off7 code_off6 code_off5 code_off4 code_off3 code_off2 code_off1 code_off0
+        done_out pass_out] pin_out

.model pin_in   adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pin_out  dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100n t_fall=100n
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/irolux_selftest_cosim.vvp"]

* ---------------------------------------------------------------- staircases
.func steps(t, t0)          {floor(max(t - t0, 0)/t_code)}
.func ramp(t, t0)           {min((max(t - t0, 0)/t_code - steps(t, t0))*t_code/t_edge, 1)}
.func code(t, t0, c0, dir)  {c0 + dir*(t < t0 ? 0 : steps(t, t0) + 1)}
.func held(t, t0, c0, dir)  {c0 + dir*(t < t0 ? 0 : steps(t, t0))}
.func bit(c, k)             {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func level(t, t0, c0, dir, k)
+       {bit(held(t, t0, c0, dir), k)
+        + (bit(code(t, t0, c0, dir), k) - bit(held(t, t0, c0, dir), k))*(t < t0 ? 0 : ramp(t, t0))}

* ngspice reports no such function for a .func called in the first branch
* of a conditional, so the two staircases are weighted by conditions.
.func stair(t, k)
+       {(t < stair_off)*level(t, stair_on + t_lead, 0, 1, k)
+        + (t >= stair_off)*level(t, stair_off + t_lead, 48, -1, k)}

* ---------------------------------------------------------------- single code steps
* Eight trials from steps_on: ON at the sequencer's code_on less 2 to plus 1,
* each from code 0 up to the trial code, then OFF at code_off less 2 to plus
* 1, each from the trial code down to 0.
.func trial(t)              {floor(max(t - steps_on, 0)/t_trial)}
.func into(t)               {t - steps_on - trial(t)*t_trial}
.func stepped(t)            {min(max(into(t) - t_step, 0)/t_edge, 1)}
.func trial_code(t, kon, koff)
+       {max((trial(t) < 4)*(kon + trial(t)) + (trial(t) >= 4)*(koff + trial(t) - 4) - 2, 0)}
.func single(t, kon, koff, k)
+       {bit(trial_code(t, kon, koff), k)
+        *((trial(t) < 4)*stepped(t) + (trial(t) >= 4)*(1 - stepped(t)))}

.func bench_code(t, kon, koff, k)
+       {(t < steps_on)*stair(t, k) + (t >= steps_on)*single(t, kon, koff, k)}
* The conditional fault above also hits a .func inside a logical operator,
* so the arst windows, which never overlap, are summed.
.func bench_arst(t)
+       {(t < 0.5m) + (t >= stair_on)*(t < stair_on + 0.5m) + (t >= stair_off)*(t < stair_off + 0.5m)
+        + (t >= steps_on)*(into(t) < 0.5m)}

* ---------------------------------------------------------------- pixel inputs
* arst_in is also held high for the first 0.5 ms, as in the other
* testbenches, so that the operating point is found with the pixel in reset.
barst   arst_in    0 v = max(v(arst_out), {vdd}*bench_arst(time))
bten    test_en_in 0 v = time < {t_stairs} ? v(test_en_out) : {vdd}
bb0     b0_in      0 v = time < {t_stairs} ? v(code0) : {vdd}*bench_code(time, v(kon), v(koff), 0)
bb1     b1_in      0 v = time < {t_stairs} ? v(code1) : {vdd}*bench_code(time, v(kon), v(koff), 1)
bb2     b2_in      0 v = time < {t_stairs} ? v(code2) : {vdd}*bench_code(time, v(kon), v(koff), 2)
bb3     b3_in      0 v = time < {t_stairs} ? v(code3) : {vdd}*bench_code(time, v(kon), v(koff), 3)
bb4     b4_in      0 v = time < {t_stairs} ? v(code4) : {vdd}*bench_code(time, v(kon), v(koff), 4)
bb5     b5_in      0 v = time < {t_stairs} ? v(code5) : {vdd}*bench_code(time, v(kon), v(koff), 5)
bb6     b6_in      0 v = time < {t_stairs} ? v(code6) : {vdd}*bench_code(time, v(kon), v(koff), 6)
bb7     b7_in      0 v = time < {t_stairs} ? v(code7) : {vdd}*bench_code(time, v(kon), v(koff), 7)

* the sequencer's codes, held on its pins once it has finished
bkon    kon        0 v = (v(code_on0) > {vdd/2}) + 2*(v(code_on1) > {vdd/2})
+                        + 4*(v(code_on2) > {vdd/2}) + 8*(v(code_on3) > {vdd/2})
+                        + 16*(v(code_on4) > {vdd/2}) + 32*(v(code_on5) > {vdd/2})
+                        + 64*(v(code_on6) > {vdd/2}) + 128*(v(code_on7) > {vdd/2})
bkoff   koff       0 v = (v(code_off0) > {vdd/2}) + 2*(v(code_off1) > {vdd/2})
+                        + 4*(v(code_off2) > {vdd/2}) + 8*(v(code_off3) > {vdd/2})
+                        + 16*(v(code_off4) > {vdd/2}) + 32*(v(code_off5) > {vdd/2})
+                        + 64*(v(code_off6) > {vdd/2}) + 128*(v(code_off7) > {vdd/2})

* 0 while the sequencer runs, 1 and 2 on the ON and OFF staircases, 3 and 4
* on the ON and OFF single steps
bphase  phase      0 v = (time >= {stair_on}) + (time >= {stair_off})
+                        + (time >= {steps_on}) + (time >= {steps_off})

.control
set wr_singlescale
set wr_vecnames
save req_on req_off phase arst_in done_out pass_out
save b0_in b1_in b2_in b3_in b4_in b5_in b6_in b7_in
save code_on0 code_on1 code_on2 code_on3 code_on4 code_on5 code_on6 code_on7
save code_off0 code_off1 code_off2 code_off3 code_off4 code_off5 code_off6 code_off7

* ---------------------------------------------------------------- run to t_end
tran 20u 702.5m

* ---------------------------------------------------------------- waveforms
let req_on  = v(req_on)
let req_off = v(req_off)
let phase   = v(phase)
let arst    = v(arst_in)
let done    = v(done_out)
let pass    = v(pass_out)
let b0      = v(b0_in)
let b1      = v(b1_in)
let b2      = v(b2_in)
let b3      = v(b3_in)
let b4      = v(b4_in)
let b5      = v(b5_in)
let b6      = v(b6_in)
let b7      = v(b7_in)
let on0     = v(code_on0)
let on1     = v(code_on1)
let on2     = v(code_on2)
let on3     = v(code_on3)
let on4     = v(code_on4)
let on5     = v(code_on5)
let on6     = v(code_on6)
let on7     = v(code_on7)
let off0    = v(code_off0)
let off1    = v(code_off1)
let off2    = v(code_off2)
let off3    = v(code_off3)
let off4    = v(code_off4)
let off5    = v(code_off5)
let off6    = v(code_off6)
let off7    = v(code_off7)
wrdata selftest.txt req_on req_off phase arst done pass
+      b0 b1 b2 b3 b4 b5 b6 b7 on0 on1 on2 on3 on4 on5 on6 on7
+      off0 off1 off2 off3 off4 off5 off6 off7
.endc
.end
