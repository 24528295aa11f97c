// Reset test of the mode and trim register: no output bit may be unknown after any clock or reset edge.
`timescale 1ns / 1ps

module lna_ctrl_reset;

    localparam time PERIOD = 100ns;

    logic       clk = 1'b0;
    logic       rst_n;                          // unknown at power-up, asserted at 1 ns
    logic       we = 1'bx;                      // undriven by the tester until reset is released
    logic [6:0] wdata = 7'bx;
    logic       amp_en;
    logic       lg_n;
    logic       lg;
    logic       bp_n;
    logic       bp;
    logic [3:0] code;
    logic [6:0] rdata;

    int samples = 0;
    int unknown_outputs = 0;

    lna_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // A sequence that waits on an edge that never comes ends here, with no final line
    initial begin
        #(PERIOD * 1000);
        $fatal(1, "watchdog: the sequence did not finish in 1000 clocks");
    end

    task automatic sample(input string event_name);
        samples++;
        // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known
        if ((^{amp_en, lg_n, lg, bp_n, bp, code, rdata}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0t after %s: amp_en %b lg_n %b lg %b bp_n %b bp %b code %b rdata %b",
                     $time, event_name, amp_en, lg_n, lg, bp_n, bp, code, rdata);
        end
    endtask

    // SAMPLES AFTER EVERY CLOCK EDGE
    always @(posedge clk) #1 sample("rising clock");
    always @(negedge clk) #1 sample("falling clock");

    // SAMPLES AFTER EVERY RESET EDGE, AND EVERY 10 NS ONCE RESET IS ASSERTED
    always @(rst_n) #1 sample("reset edge");
    initial begin
        @(negedge rst_n);
        forever #(PERIOD / 10) sample("10 ns step");
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // RESET AT POWER-UP, RELEASED AFTER THREE CLOCKS
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        we = 1'b0;
        wdata = 7'b00_1_0000;
        rst_n = 1'b1;

        // WRITES, THEN A SECOND RESET BETWEEN CLOCK EDGES
        repeat (4) begin
            @(negedge clk);
            we = 1'b1;
            wdata = wdata + 7'b01_0_0011;         // every mode once, en high
        end
        #(PERIOD / 5);
        rst_n = 1'b0;
        we = 1'bx;
        wdata = 7'bx;
        repeat (3) @(posedge clk);
        @(negedge clk);
        we = 1'b0;
        wdata = 7'b10_1_0001;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
        repeat (2) @(posedge clk);
        #2;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
