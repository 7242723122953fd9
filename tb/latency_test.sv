`timescale 1ns / 1ps

module latency_test;

    logic         clk250 = 1'b0;
    logic         cfg_clk = 1'b0;
    logic         rst_n = 1'b0;
    logic [63:0]  data = '0;
    logic [1:0]   error = '0;
    logic [7:0]   cfg_addr = '0;
    logic [15:0]  cfg_wdata = '0;
    logic         cfg_write = 1'b0;
    logic         cfg_read = 1'b0;
    logic         idle = 1'b0;
    logic [127:0] word;
    logic         word_clk;
    logic [15:0]  cfg_rdata;
    logic [3:0]   term_trim;
    logic [4:0]   ctle_code;
    logic [5:0]   tap_code;
    logic [16:0]  tap_enable;
    logic [16:0]  tap_complement;
    logic [5:0]   ref_code;
    logic [5:0]   offset_de;
    logic [5:0]   offset_ee;
    logic [5:0]   offset_do;
    logic [5:0]   offset_eo;
    logic         bias_en;
    logic         clock_en;
    logic         divider_reset_n;
    logic         mute;
    logic         locked;
    logic         fault;

    medrx_logic dut (.*);

    localparam int HALVES = 24;
    localparam int FIRST = 6;
    localparam int SECOND = 11;
    localparam real PRESENT_DELAY = 0.3;

    always #4 cfg_clk = ~cfg_clk;

    // clk250 runs once the sequencer enables the clock and releases the dividers
    initial begin
        #1.3;
        forever begin
            #2;
            clk250 = clock_en && divider_reset_n ? ~clk250 : 1'b0;
        end
    end

    logic fast_running;
    assign fast_running = dut.fast_rst_n === 1'b1;

    // the 1:8 presents a half-word just after each clk250 rising edge: all ones twice, at both
    // word phases, and zeros otherwise, so the reordering within the half does not matter
    int presented = 0;
    always @(posedge clk250) begin
        if (fast_running && presented < HALVES) begin
            #(PRESENT_DELAY);
            data = presented == FIRST || presented == SECOND ? '1 : '0;
            if (data[0]) $display("present %0.3f", $realtime - PRESENT_DELAY);
            presented++;
        end
    end

    always @(posedge word_clk) begin
        $display("word %0.3f %032h", $realtime, word);
    end

    initial begin
        #20 rst_n = 1'b1;
        wait (presented == HALVES);
        repeat (8) @(posedge clk250);
        $display("done");
        $finish;
    end

endmodule
