// Mode and trim register of listen-pair, decoded into the amplifier's control lines.
`timescale 1ns / 1ps

module lna_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [6:0] wdata,   // {mode[1:0], en, code[3:0]}
    output logic       amp_en,
    output logic       lg_n,
    output logic       lg,
    output logic       bp_n,
    output logic       bp,
    output logic [3:0] code,
    output logic [6:0] rdata
);

    localparam logic [6:0] RESET_VALUE = 7'b00_0_1000;  // high gain, off, code 8
    localparam logic [3:0] LG_OFFSET = 4'd5;             // LG's code above the written one

    logic [6:0] control;
    logic [1:0] mode;
    logic       en;
    logic [3:0] written;
    logic [4:0] raised;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            control <= RESET_VALUE;
        else if (we)
            control <= wdata;
    end

    assign mode = control[6:5];
    assign en = control[4];
    assign written = control[3:0];
    assign rdata = control;

    // MODE DECODE
    // 00 high gain, 01 low gain, 10 and 11 bypass
    assign amp_en = en & ~mode[1];
    assign lg = en & (mode == 2'b01);
    assign lg_n = ~lg;
    assign bp = en & mode[1];
    assign bp_n = ~bp;

    // DAC CODE
    // LG runs at its own least-noise side of the range: the written code plus LG_OFFSET,
    // held at 15. Every other mode takes the written code.
    assign raised = {1'b0, written} + {1'b0, LG_OFFSET};
    assign code = !lg ? written : (raised[4] ? 4'd15 : raised[3:0]);

endmodule
