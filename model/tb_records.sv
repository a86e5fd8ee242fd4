// ============================================================================
// tb_records.sv    long records on the real-number model
// ============================================================================
`timescale 1us/1ns

module tb_records;

  real    iph    = 100e-12;
  real    step   = 0.05;       // contrast of each step
  real    period = 50.0e3;     // us between steps
  real    stop   = 1.0e6;      // us
  integer mode   = 0;          // 0 steps up and down, 1 constant light

  real  pd, level;
  logic arst, ack, req_on, req_off;
  integer on_count, off_count, steps_made;
  real    closest;

  // closest approach of vdiff to either trip level, in % of that level
  always #10 if (!dut.rst_ca) begin
    if (-dut.vdiff / dut.on_trip * 100.0 > closest)  closest = -dut.vdiff / dut.on_trip * 100.0;
    if (dut.vdiff / dut.off_trip * 100.0 > closest)  closest = dut.vdiff / dut.off_trip * 100.0;
  end

  irolux_model dut (
    .pd(pd), .b0(1'b0), .b1(1'b0), .b2(1'b0), .b3(1'b0), .b4(1'b0), .b5(1'b0),
    .b6(1'b0), .b7(1'b0), .test_en(1'b0), .ack(ack), .arst(arst),
    .req_on(req_on), .req_off(req_off),
    .ipr(20e-9), .isf(300e-12), .idiff(5e-9), .ion(3.65e-9), .ioff(4.6e-9),
    .irefr(68e-12), .imirr(1e-9), .ibuf(1e-6), .ibase(10e-9), .vdd(1.8), .vddp(1.8), .vss(0.0)
  );

  // fast four-phase responder
  always @(req_on or req_off) ack <= #0.03 (req_on || req_off);

  always @(posedge req_on)  if (!arst) on_count  = on_count + 1;
  always @(posedge req_off) if (!arst) off_count = off_count + 1;

  // ---------------------------------------------------------------- stimulus
  initial begin
    void'($value$plusargs("iph=%f", iph));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("stop=%f", stop));
    void'($value$plusargs("mode=%d", mode));
    ack = 1'b0;
    on_count = 0;
    off_count = 0;
    steps_made = 0;
    closest = 0.0;
    level = iph;
    pd = iph;
    arst = 1'b1;
    #500 arst = 1'b0;

    if (mode == 0) begin
      #(period);
      while ($realtime + period <= stop) begin
        level = (steps_made % 2 == 0) ? iph * (1.0 + step) : iph;
        pd = level;
        steps_made = steps_made + 1;
        #(period);
      end
    end else
      #(stop - 500.0);

    $display("on_events = %0d", on_count);
    $display("off_events = %0d", off_count);
    $display("steps = %0d", steps_made);
    $display("seconds = %0.6f", ($realtime - 500.0) * 1e-6);
    $display("closest_pct = %0.3f", closest);
    $finish;
  end

endmodule
