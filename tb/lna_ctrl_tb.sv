// Self-checking bench of the mode and trim register: writes, read-back, decode, hold and an asynchronous reset.
`timescale 1ns / 1ps

module lna_ctrl_tb;

    localparam time PERIOD = 100ns;             // 10 MHz, as on the tester
    localparam logic [6:0] RESET_VALUE = 7'b00_0_1000;

    // Modes in an order that takes every change from one mode to another once
    logic [1:0] mode_steps [13] = '{2'b00, 2'b01, 2'b10, 2'b11, 2'b00, 2'b10, 2'b01,
                                    2'b11, 2'b10, 2'b00, 2'b11, 2'b01, 2'b00};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       we = 1'b0;
    logic [6:0] wdata = 7'b0;
    logic       amp_en;
    logic       lg_n;
    logic       lg;
    logic       bp_n;
    logic       bp;
    logic [3:0] code;
    logic [6:0] rdata;

    int checks = 0;
    int failures = 0;

    lna_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // A sequence that waits on an edge that never comes ends here, with no final line
    initial begin
        #(PERIOD * 1000);
        $fatal(1, "watchdog: the sequence did not finish in 1000 clocks");
    end

    // Expected {amp_en, lg_n, lg, bp_n, bp}, written out as a table rather than from the RTL's expressions
    function automatic logic [4:0] decoded(input logic [6:0] value);
        if (!value[4])
            return 5'b01010;                    // off
        case (value[6:5])
            2'b00:        return 5'b11010;      // high gain
            2'b01:        return 5'b10110;      // low gain
            2'b10, 2'b11: return 5'b01001;      // bypass
        endcase
    endfunction

    // Expected DAC code. In LG with en high the DUT's offset is added and the sum held at 15,
    // and every other word drives the written code.
    function automatic logic [3:0] dac_code(input logic [6:0] value);
        int raised;

        if (value[6:4] != 3'b01_1)
            return value[3:0];
        raised = int'(value[3:0]) + int'(dut.LG_OFFSET);
        if (raised > 15)
            return 4'd15;
        return 4'(raised);
    endfunction

    task automatic check(input logic [6:0] expected, input string step);
        logic [4:0] lines;
        logic [3:0] dac;

        lines = decoded(expected);
        dac = dac_code(expected);
        checks++;
        if (rdata !== expected || code !== dac || {amp_en, lg_n, lg, bp_n, bp} !== lines) begin
            failures++;
            $display("FAIL %0t %s: amp_en %b lg_n %b lg %b bp_n %b bp %b code %0d rdata %b, expected rdata %b lines %b code %0d",
                     $time, step, amp_en, lg_n, lg, bp_n, bp, code, rdata, expected, lines, dac);
        end
    endtask

    // Inputs change on the falling edge, half a period from the sampling edge
    task automatic write(input logic [6:0] value);
        @(negedge clk);
        we = 1'b1;
        wdata = value;
        @(posedge clk);
        #1;
        we = 1'b0;
    endtask

    initial begin
        logic [6:0] held;
        logic [6:0] value;

        $timeformat(-9, 0, " ns", 0);

        // POWER-UP RESET
        repeat (2) @(posedge clk);
        #1 check(RESET_VALUE, "power-up reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 check(RESET_VALUE, "after release");

        // EVERY VALUE WRITTEN, DECODED AND READ BACK
        for (int number = 0; number < 128; number++) begin
            write(7'(number));
            check(7'(number), "write");
            @(posedge clk);
            #1 check(7'(number), "read back");
        end

        // LG CODE MAP, EACH CODE THEN HIGH GAIN AT THE SAME CODE
        for (int number = 0; number < 16; number++) begin
            value = {2'b01, 1'b1, 4'(number)};
            write(value);
            check(value, "low gain code");
            value[6:5] = 2'b00;
            write(value);
            check(value, "high gain after low gain");
        end

        // MODE CHANGES WITH EN HIGH
        foreach (mode_steps[step]) begin
            value = {mode_steps[step], 1'b1, 4'(step)};
            write(value);
            check(value, "mode change");
        end

        // WE LOW HOLDS WHILE WDATA MOVES
        held = 7'b01_1_0101;
        write(held);
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge clk);
            wdata = ~held ^ 7'(cycle);
            @(posedge clk);
            #1 check(held, "hold");
        end

        // RESET IN THE MIDDLE OF A WRITE SEQUENCE
        @(negedge clk);
        we = 1'b1;
        for (int step = 0; step < 4; step++) begin
            wdata = {2'(step), 1'b1, 4'(3 + 3 * step)};
            @(posedge clk);
            #1 check(wdata, "back-to-back write");
            @(negedge clk);
        end
        wdata = 7'b111_1111;
        #(PERIOD / 5);
        rst_n = 1'b0;
        #1 check(RESET_VALUE, "reset asserted mid-cycle");
        repeat (3) begin
            @(posedge clk);
            #1 check(RESET_VALUE, "reset held over a write");
        end
        @(negedge clk);
        we = 1'b0;
        wdata = 7'b01_1_0110;
        rst_n = 1'b1;
        #1 check(RESET_VALUE, "reset released");
        repeat (4) begin
            @(posedge clk);
            #1 check(RESET_VALUE, "reset value held until a write");
        end
        write(7'b01_1_0110);
        check(7'b01_1_0110, "first write after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
