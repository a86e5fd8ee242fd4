// ============================================================================
// irolux_selftest_cosim.sv    sequencer pins as two vectors for d_cosim
// ============================================================================
`timescale 1ns/1ps

// The sequencer runs with its own default timing, as shipped.
module irolux_selftest_cosim (
    input  logic [5:0]  inputs,
    output logic [28:0] outputs
);

    logic       clk, rst_n, start, off_first, req_on, req_off;
    logic       ack, arst, test_en, done, pass;
    logic [7:0] code, code_on, code_off;

    // d_cosim gives the first node of each bracket in the deck to the top
    // bit, so the deck lists the pins in the order of these concatenations.
    assign {clk, rst_n, start, off_first, req_on, req_off} = inputs;
    assign outputs = {ack, arst, test_en, code, code_on, code_off, done, pass};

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

endmodule
