// ============================================================================
// irolux_model.sv    real-number model of the irolux pixel
// ============================================================================
`timescale 1us/1ns

module irolux_model (
  input  real  pd,
  input  logic b0, b1, b2, b3, b4, b5, b6, b7,
  input  logic test_en,
  input  logic ack,
  input  logic arst,
  output logic req_on,
  output logic req_off,
  // ibuf biases the bias generator's followers and does not enter the model
  input  real  ipr, isf, idiff, ion, ioff, irefr, imirr, ibuf, ibase,
  input  real  vdd, vddp, vss
);

  // ---------------------------------------------------------------- block figures
  // The model bench's figures at tt (extracted core); the model bench passes
  // each corner's own as plusargs.
  real pr_slope   = 0.0383;   // V per e-fold of photocurrent at vpr, 100 pA
  real pr_decade0, pr_decade1, pr_decade2, pr_decade3, pr_decade4;  // the same
                              // over each decade from 10 pA to 1 uA
  real pr_fc      = 11.0e3;   // photoreceptor cut-off at 100 pA, Hz
  real pre_gain   = 7.29;     // vamp over vpr
  real pre_fc     = 1350.0;   // preamp output pole, Hz
  real mirr_drift = -0.6e-3;  // vamp drift 8 to 12 ms after re-centring, V/s
  real mirr_tau   = 9.2;      // relaxation of that drift, s
  real sf_fc      = 411.0;    // buffer cut-off at I_sf 300 pA, Hz
  real ca_gain    = 7.29;     // fall of vdiff over rise of vsf
  real fg_drift   = -0.02e-3; // vdiff drift with rst_ca open, V/s
  real on_trip    = 0.1018;   // fall of vdiff that trips ON, V
  real off_trip   = 0.0937;   // rise of vdiff that trips OFF, V
  real t_mirr     = 1.80e-3;  // re-centring pulse at I_refr 68 pA, s
  real t_refr     = 7.36e-3;  // refractory time at I_refr 68 pA, s
  real dark       = 1.3e-15;  // photodiode dark current, A

  // optional contrast thresholds, which set the trip levels instead
  real theta_on, theta_off;

  localparam real DT     = 10.0;     // time step, us
  localparam real PI     = 3.14159265358979;
  localparam real I_REF  = 100e-12;  // photocurrent of pr_fc
  localparam real SF_REF = 300e-12;  // I_sf of sf_fc
  localparam real RF_REF = 68e-12;   // I_refr of t_mirr and t_refr

  // ---------------------------------------------------------------- state
  real iph, vpr, vpr_held, vamp, vsf, vsf_held, fg_shift, vdiff, since_clear, since_mirr;
  logic rst_mirr, rst_ca, on, off;
  logic [7:0] code;

  assign code = {b7, b6, b5, b4, b3, b2, b1, b0};

  function automatic real settle(input real x, input real target, input real cutoff);
    // exact first-order step, stable for any cutoff
    settle = target + (x - target) * $exp(-2.0 * PI * cutoff * DT * 1e-6);
  endfunction

  function automatic real decade_slope(input int k);
    case (k)
      0:       decade_slope = pr_decade0;
      1:       decade_slope = pr_decade1;
      2:       decade_slope = pr_decade2;
      3:       decade_slope = pr_decade3;
      default: decade_slope = pr_decade4;
    endcase
  endfunction

  // static vpr, from the slope of each decade of photocurrent above 10 pA
  function automatic real log_response(input real current);
    real decades, span;
    decades = $log10(current / 10e-12);
    log_response = 0.0;
    for (int k = 0; k < 5; k++) begin
      span = (k == 0) ? ((decades < 1.0) ? decades : 1.0)
           : (k == 4) ? ((decades > 4.0) ? decades - 4.0 : 0.0)
           : ((decades < k) ? 0.0 : (decades > k + 1) ? 1.0 : decades - k);
      log_response = log_response + decade_slope(k) * span * $ln(10.0);
    end
  endfunction

  function automatic real loop_gain();
    loop_gain = ca_gain * pre_gain * pr_slope;
  endfunction

  initial begin
    void'($value$plusargs("pr_slope=%f", pr_slope));
    pr_decade0 = pr_slope;  pr_decade1 = pr_slope;  pr_decade2 = pr_slope;
    pr_decade3 = pr_slope;  pr_decade4 = pr_slope;
    void'($value$plusargs("pr_decade0=%f", pr_decade0));
    void'($value$plusargs("pr_decade1=%f", pr_decade1));
    void'($value$plusargs("pr_decade2=%f", pr_decade2));
    void'($value$plusargs("pr_decade3=%f", pr_decade3));
    void'($value$plusargs("pr_decade4=%f", pr_decade4));
    void'($value$plusargs("pr_fc=%f", pr_fc));
    void'($value$plusargs("pre_gain=%f", pre_gain));
    void'($value$plusargs("pre_fc=%f", pre_fc));
    void'($value$plusargs("mirr_drift=%f", mirr_drift));
    void'($value$plusargs("mirr_tau=%f", mirr_tau));
    void'($value$plusargs("sf_fc=%f", sf_fc));
    void'($value$plusargs("ca_gain=%f", ca_gain));
    void'($value$plusargs("fg_drift=%f", fg_drift));
    void'($value$plusargs("on_trip=%f", on_trip));
    void'($value$plusargs("off_trip=%f", off_trip));
    void'($value$plusargs("t_mirr=%f", t_mirr));
    void'($value$plusargs("t_refr=%f", t_refr));
    void'($value$plusargs("dark=%f", dark));
    if ($value$plusargs("theta_on=%f", theta_on))
      on_trip = loop_gain() * $ln(1.0 + theta_on);
    if ($value$plusargs("theta_off=%f", theta_off))
      off_trip = -loop_gain() * $ln(1.0 - theta_off);

    vpr = 0.0;  vpr_held = 0.0;  vamp = 0.0;  vsf = 0.0;  vsf_held = 0.0;
    fg_shift = 0.0;  vdiff = 0.0;  since_clear = 0.0;  since_mirr = 0.0;
    rst_mirr = 1'b1;  rst_ca = 1'b1;  on = 1'b0;  off = 1'b0;
    req_on = 1'b0;  req_off = 1'b0;
  end

  // ---------------------------------------------------------------- time step
  always #(DT) begin
    // photodiode and test-current DAC
    iph = pd + dark + (test_en ? ibase * (1.0 + code / 256.0) : 0.0);

    // photoreceptor: logarithmic, bandwidth in proportion to photocurrent
    vpr = settle(vpr, log_response(iph), pr_fc * iph / I_REF);

    // preamp: vpr over the held reference, times the stack gain, behind
    // the pole of the stack node; the held reference drifts as the switch
    // charge drains, at mirr_drift 10 ms after re-centring
    if (rst_mirr) begin
      vpr_held   = vpr;
      since_mirr = 0.0;
    end else begin
      since_mirr = since_mirr + DT * 1e-6;
      vpr_held   = vpr_held - mirr_drift / pre_gain * $exp((10e-3 - since_mirr) / mirr_tau) * DT * 1e-6;
    end
    vamp = settle(vamp, pre_gain * (vpr - vpr_held), pre_fc);

    // buffer: first-order low-pass, cut-off in proportion to I_sf
    vsf = settle(vsf, vamp, sf_fc * isf / SF_REF);

    // change amplifier: inverting, C1/C2 less its parasitics
    if (rst_ca) begin
      vsf_held = vsf;
      fg_shift = 0.0;
    end else
      fg_shift = fg_shift + fg_drift * DT * 1e-6;
    vdiff = -ca_gain * (vsf - vsf_held) + fg_shift;

    // comparators, about the reset level of vdiff
    on  = vdiff <= -on_trip;
    off = vdiff >= off_trip;

    // handshake: clear restarts both timers, which scale with I_refr
    if (ack || arst) begin
      since_clear = 0.0;
      rst_mirr    = 1'b1;
      rst_ca      = 1'b1;
    end else begin
      since_clear = since_clear + DT;
      if (since_clear * 1e-6 >= t_mirr * RF_REF / irefr) rst_mirr = 1'b0;
      if (since_clear * 1e-6 >= t_refr * RF_REF / irefr) rst_ca   = 1'b0;
    end

    req_on  = on  && !rst_ca;
    req_off = off && !rst_ca;
  end

endmodule
