// ============================================================================
// irolux_selftest.sv    self-test sequencer of the irolux pixel
// ============================================================================
`timescale 1ns/1ps

// Timing at 10 kHz. The settle time must outlast the refractory time after
// arst on every pixel: 16 ms is about 5 sigma of its mismatch spread above
// the mean of 7.7 ms at ss_cold, where the spread is widest (log-normal,
// 15%). The window must take the slow event of the smallest code that
// fires, up to 5.5 ms after the step at ss_cold.
module irolux_selftest #(
    parameter int ARST_CYCLES       = 5,
    parameter int SETTLE_CYCLES     = 160,
    parameter int WINDOW_CYCLES     = 80,
    parameter int RESET_STEP_CYCLES = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       off_first,
    input  logic       req_on,
    input  logic       req_off,
    output logic       ack,
    output logic       arst,
    output logic       test_en,
    output logic [7:0] code,
    output logic [7:0] code_on,
    output logic [7:0] code_off,
    output logic       done,
    output logic       pass
);

    localparam logic [7:0] RESET_STEP_CODE = 8'd154;
    localparam logic [7:0] ON_MIN          = 8'd8;
    localparam logic [7:0] ON_MAX          = 8'd25;
    localparam logic [7:0] OFF_MIN         = 8'd8;
    localparam logic [7:0] OFF_MAX         = 8'd28;

    localparam int LONGEST     = (SETTLE_CYCLES > RESET_STEP_CYCLES) ? SETTLE_CYCLES : RESET_STEP_CYCLES;
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    // ------------------------------------------------------------ reset
    // rst_n clears everything at once and is released on a clock edge
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------ request capture
    // A request may be a 30 ns pulse, so its rising edge sets a flop clocked by
    // the request itself. The clock domain clears that flop once the event has
    // been counted. An edge that arrives during the three cycles of the clear
    // is lost.
    logic on_caught,  on_sync1,  on_sync2,  on_clear;
    logic off_caught, off_sync1, off_sync2, off_clear;
    logic on_event,   off_event;

    logic on_release_n, off_release_n;

    assign on_release_n  = rst_n & ~on_clear;
    assign off_release_n = rst_n & ~off_clear;

    always_ff @(posedge req_on or negedge on_release_n)
        if (!on_release_n) on_caught <= 1'b0;
        else               on_caught <= 1'b1;

    always_ff @(posedge req_off or negedge off_release_n)
        if (!off_release_n) off_caught <= 1'b0;
        else                off_caught <= 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            on_sync1  <= 1'b0;
            on_sync2  <= 1'b0;
            on_clear  <= 1'b0;
            off_sync1 <= 1'b0;
            off_sync2 <= 1'b0;
            off_clear <= 1'b0;
        end else begin
            on_sync1  <= on_caught;
            on_sync2  <= on_sync1;
            on_clear  <= on_sync2;
            off_sync1 <= off_caught;
            off_sync2 <= off_sync1;
            off_clear <= off_sync2;
        end

    assign on_event  = on_sync2  & ~on_clear;
    assign off_event = off_sync2 & ~off_clear;

    // ------------------------------------------------------------ acknowledge
    logic [1:0] on_level, off_level;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            on_level  <= 2'b00;
            off_level <= 2'b00;
            ack       <= 1'b0;
        end else begin
            on_level  <= {on_level[0],  req_on};
            off_level <= {off_level[0], req_off};
            ack       <= on_level[1] | off_level[1];
        end

    // ------------------------------------------------------------ sequence
    typedef enum logic [3:0] {
        IDLE,
        INIT_ARST,
        INIT_SETTLE,
        STEP_HIGH,
        STEP_LOW,
        TRIAL_START,
        TRIAL_ARST,
        TRIAL_SETTLE,
        TRIAL_WINDOW,
        TRIAL_DECIDE,
        SEARCH_END,
        REPORT,
        HOLD
    } state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   searching_off;
    logic                   second_search;
    logic [2:0]             bit_index;
    logic [7:0]             below;
    logic [7:0]             trial_code;
    logic [3:0]             events;

    assign trial_code = below | (8'd1 << bit_index);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            searching_off <= 1'b0;
            second_search <= 1'b0;
            bit_index     <= 3'd7;
            below         <= 8'd0;
            events        <= 4'd0;
            arst          <= 1'b0;
            test_en       <= 1'b0;
            code          <= 8'd0;
            code_on       <= 8'd0;
            code_off      <= 8'd0;
            done          <= 1'b0;
            pass          <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        searching_off <= off_first;
                        second_search <= 1'b0;
                        code_on       <= 8'd0;
                        code_off      <= 8'd0;
                        done          <= 1'b0;
                        pass          <= 1'b0;
                        test_en       <= 1'b1;
                        code          <= 8'd0;
                        arst          <= 1'b1;
                        timer         <= TIMER_WIDTH'(ARST_CYCLES - 1);
                        state         <= INIT_ARST;
                    end

                // array reset and the 60% reset step
                INIT_ARST:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        arst  <= 1'b0;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        state <= INIT_SETTLE;
                    end

                INIT_SETTLE:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        code  <= RESET_STEP_CODE;
                        timer <= TIMER_WIDTH'(RESET_STEP_CYCLES - 1);
                        state <= STEP_HIGH;
                    end

                STEP_HIGH:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        code  <= 8'd0;
                        timer <= TIMER_WIDTH'(RESET_STEP_CYCLES - 1);
                        state <= STEP_LOW;
                    end

                STEP_LOW:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        bit_index <= 3'd7;
                        below     <= 8'd0;
                        state     <= TRIAL_START;
                    end

                // ON re-centres at code 0 and steps up to the trial code,
                // OFF re-centres at the trial code and steps down to 0
                TRIAL_START: begin
                    code  <= searching_off ? trial_code : 8'd0;
                    arst  <= 1'b1;
                    timer <= TIMER_WIDTH'(ARST_CYCLES - 1);
                    state <= TRIAL_ARST;
                end

                TRIAL_ARST:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        arst  <= 1'b0;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                        state <= TRIAL_SETTLE;
                    end

                TRIAL_SETTLE:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        code   <= searching_off ? 8'd0 : trial_code;
                        events <= 4'd0;
                        timer  <= TIMER_WIDTH'(WINDOW_CYCLES - 1);
                        state  <= TRIAL_WINDOW;
                    end

                TRIAL_WINDOW: begin
                    if ((searching_off ? off_event : on_event) && events != 4'hf)
                        events <= events + 1'b1;
                    if (timer != 0) timer <= timer - 1'b1;
                    else            state <= TRIAL_DECIDE;
                end

                // a silent trial keeps its bit, so the search ends on the
                // largest silent code, one below the first code that fires
                TRIAL_DECIDE: begin
                    if (events == 0)
                        below <= trial_code;
                    if (bit_index != 0) begin
                        bit_index <= bit_index - 1'b1;
                        state     <= TRIAL_START;
                    end else
                        state     <= SEARCH_END;
                end

                // 255 silent wraps to 0, which reads as not found
                SEARCH_END: begin
                    if (searching_off) code_off <= below + 8'd1;
                    else               code_on  <= below + 8'd1;
                    if (!second_search) begin
                        second_search <= 1'b1;
                        searching_off <= ~searching_off;
                        bit_index     <= 3'd7;
                        below         <= 8'd0;
                        state         <= TRIAL_START;
                    end else
                        state         <= REPORT;
                end

                REPORT: begin
                    test_en <= 1'b0;
                    code    <= 8'd0;
                    done    <= 1'b1;
                    pass    <= code_on  >= ON_MIN  && code_on  <= ON_MAX
                            && code_off >= OFF_MIN && code_off <= OFF_MAX;
                    state   <= HOLD;
                end

                // a start held high runs one test only
                HOLD:
                    if (!start) state <= IDLE;

                default: state <= IDLE;
            endcase
        end

endmodule
