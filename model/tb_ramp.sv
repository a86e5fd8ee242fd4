// ============================================================================
// tb_ramp.sv    model on the ramp testbench's stimulus
// ============================================================================
`timescale 1us/1ns

module tb_ramp;

  real  iph        = 100e-12;
  real  ramp_rate  = 0.005;     // e-folds per ms
  real  ramp_start = 14.0e3;    // us
  real  stop       = 40.0e3;    // us
  integer ramp_dir = 1;

  real  pd, now_ms;
  logic arst, ack, req_on, req_off;
  real  fired_at, contrast;
  logic fired, wrong;

  irolux_model dut (
    .pd(pd), .b0(1'b0), .b1(1'b0), .b2(1'b0), .b3(1'b0), .b4(1'b0), .b5(1'b0),
    .b6(1'b0), .b7(1'b0), .test_en(1'b0), .ack(ack), .arst(arst),
    .req_on(req_on), .req_off(req_off),
    .ipr(20e-9), .isf(300e-12), .idiff(5e-9), .ion(3.65e-9), .ioff(4.6e-9),
    .irefr(68e-12), .imirr(1e-9), .ibuf(1e-6), .ibase(10e-9), .vdd(1.8), .vddp(1.8), .vss(0.0)
  );

  // ---------------------------------------------------------------- stimulus

  always #1 pd = iph * $exp(ramp_dir * ramp_rate * ($realtime > ramp_start ?
                            ($realtime - ramp_start) / 1000.0 : 0.0));

  // fast four-phase responder
  always @(req_on or req_off) ack <= #0.03 (req_on || req_off);

  // ---------------------------------------------------------------- first event
  initial begin
    void'($value$plusargs("iph=%f", iph));
    void'($value$plusargs("ramp_dir=%d", ramp_dir));
    ack = 1'b0;
    arst = 1'b1;
    fired = 1'b0;
    wrong = 1'b0;
    #500 arst = 1'b0;
  end

  always @(posedge req_on or posedge req_off) begin
    if (!fired) begin
      fired    = 1'b1;
      fired_at = $realtime;
      wrong    = (ramp_dir > 0) ? req_off : req_on;
    end
  end

  initial begin
    #(stop);
    if (!fired)
      $display("model ramp: no event");
    else if (wrong || fired_at < ramp_start)
      $display("model ramp: wrong or early event at %0.3f ms", fired_at / 1000.0);
    else begin
      contrast = ramp_dir > 0 ? 100.0 * ($exp(ramp_rate * (fired_at - ramp_start) / 1000.0) - 1.0)
                              : 100.0 * (1.0 - $exp(-ramp_rate * (fired_at - ramp_start) / 1000.0));
      $display("theta_pct = %0.6f", contrast);
      $display("ramp_ms = %0.6f", (fired_at - ramp_start) / 1000.0);
    end
    $finish;
  end

endmodule
