// ============================================================================
// tb_selftest.sv    self-test sequencer on the pixel model
// ============================================================================
`timescale 1ns/1ps

module tb_selftest;

    localparam real HALF_PERIOD  = 50_000.0;
    localparam int  CYCLE_LIMIT  = 6000;
    localparam int  TRIALS       = 16;
    localparam int  TIMEOUT_LSB  = 999;

    // ------------------------------------------------------------ case
    real theta_on, theta_off;
    int  off_first_case;
    int  arbiter_case = 0;

    initial begin
        if (!$value$plusargs("theta_on=%f", theta_on)
         || !$value$plusargs("theta_off=%f", theta_off)
         || !$value$plusargs("off_first=%d", off_first_case))
            $fatal(1, "tb_selftest: needs +theta_on, +theta_off and +off_first");
        void'($value$plusargs("arbiter=%d", arbiter_case));
    end

    // ------------------------------------------------------------ sequencer and model
    logic       clk = 1'b0;
    logic       rst_n, start, off_first;
    logic       ack, arst, test_en, done, pass;
    logic [7:0] code, code_on, code_off;
    logic       req_on, req_off;

    always #(HALF_PERIOD) clk = ~clk;

    // With +arbiter=1 a fast responder acknowledges the pixel within 30 ns, so
    // the sequencer sees requests of one model step (10 us), far shorter than
    // its clock period.
    logic arbiter_ack = 1'b0;
    logic pixel_ack;

    always @(req_on or req_off) arbiter_ack <= #30 (req_on || req_off);

    assign pixel_ack = arbiter_case != 0 ? arbiter_ack : ack;

    irolux_selftest sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .off_first (off_first),
        .req_on    (req_on),
        .req_off   (req_off),
        .ack       (ack),
        .arst      (arst),
        .test_en   (test_en),
        .code      (code),
        .code_on   (code_on),
        .code_off  (code_off),
        .done      (done),
        .pass      (pass)
    );

    irolux_model pixel (
        .pd      (0.0),
        .b0      (code[0]), .b1 (code[1]), .b2 (code[2]), .b3 (code[3]),
        .b4      (code[4]), .b5 (code[5]), .b6 (code[6]), .b7 (code[7]),
        .test_en (test_en),
        .ack     (pixel_ack),
        .arst    (arst),
        .req_on  (req_on),
        .req_off (req_off),
        .ipr     (20e-9),
        .isf     (300e-12),
        .idiff   (5e-9),
        .ion     (5e-9),
        .ioff    (5e-9),
        .irefr   (68e-12),
        .imirr   (1e-9),
        .ibuf    (1e-6),
        .ibase   (10e-9),
        .vdd     (1.8),
        .vddp    (1.8),
        .vss     (0.0)
    );

    // ------------------------------------------------------------ trial monitor
    // Trials are found from the ports. After the first arst pulse, each trial
    // is one arst pulse followed by one code step, up for ON and down for OFF.
    int   arst_pulses   = 0;
    int   trials        = 0;
    int   extra_steps   = 0;
    int   wrong_events  = 0;
    logic arst_seen     = 1'b0;
    logic in_window     = 1'b0;
    logic window_up     = 1'b0;
    logic [7:0] code_seen = 8'd0;
    logic step_up [TRIALS];

    always @(posedge clk) begin
        #1;
        if (arst && !arst_seen) begin
            arst_pulses++;
            in_window = 1'b0;
        end
        if (!test_en)
            in_window = 1'b0;
        else if (!arst && arst_pulses >= 2 && code !== code_seen) begin
            if (in_window)
                extra_steps++;
            else begin
                if (trials < TRIALS)
                    step_up[trials] = code > code_seen;
                trials++;
            end
            in_window = 1'b1;
            window_up = code > code_seen;
        end
        arst_seen = arst;
        code_seen = code;
    end

    always @(posedge req_on)
        if (in_window && !window_up) wrong_events++;

    always @(posedge req_off)
        if (in_window && window_up) wrong_events++;

    // ------------------------------------------------------------ expected codes
    function automatic int expected_on(input real theta);
        expected_on = int'($ceil(256.0 * theta));
    endfunction

    function automatic int expected_off(input real theta);
        expected_off = 0;
        for (int k = 255; k >= 1; k--)
            if (k / (256.0 + k) >= theta) expected_off = k;
    endfunction

    function automatic int distance(input int a, input int b);
        distance = a > b ? a - b : b - a;
    endfunction

    // ------------------------------------------------------------ run and check
    int  failures = 0;
    int  code_error;
    int  cycles;
    int  on_expected, off_expected;
    logic pass_expected;

    initial begin
        rst_n     = 1'b0;
        start     = 1'b0;
        off_first = 1'b0;
        #1;
        off_first = off_first_case[0];
        on_expected  = expected_on(theta_on);
        off_expected = expected_off(theta_off);

        repeat (5) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #2;

        if (done !== 1'b1) begin
            failures++;
            code_error = TIMEOUT_LSB;
            $display("case theta_on=%0.4f theta_off=%0.4f off_first=%0d arbiter=%0d: done not reached in %0d cycles",
                     theta_on, theta_off, off_first_case, arbiter_case, CYCLE_LIMIT);
        end else begin
            code_error = distance(code_on, on_expected);
            if (distance(code_off, off_expected) > code_error)
                code_error = distance(code_off, off_expected);
            if (distance(code_on, on_expected) > 1)   failures++;
            if (distance(code_off, off_expected) > 1) failures++;

            pass_expected = code_on >= 8 && code_on <= 25 && code_off >= 8 && code_off <= 28;
            if (pass !== pass_expected) failures++;

            if (trials != TRIALS) failures++;
            for (int t = 0; t < TRIALS && t < trials; t++)
                if (step_up[t] !== ((t < TRIALS / 2) ? !off_first : off_first)) failures++;
            failures += wrong_events + extra_steps;

            $display("case theta_on=%0.4f theta_off=%0.4f off_first=%0d arbiter=%0d: code_on %0d (expected %0d), code_off %0d (expected %0d), pass %b, %0d trials, %0d wrong-polarity events, %0d cycles",
                     theta_on, theta_off, off_first_case, arbiter_case, code_on, on_expected, code_off, off_expected,
                     pass, trials, wrong_events, cycles);
        end

        $display("failures = %0d", failures);
        $display("code_error_lsb = %0d", code_error);
        $finish;
    end

endmodule
