`timescale 1ns / 1ps

module reset_test;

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

    localparam int OUTPUTS = 20;

    logic [OUTPUTS-1:0] seen_unknown = '0;
    bit                 checking = 1'b0;
    int                 locked_cycles = 0;
    int                 idle_cycles = 0;
    int                 fault_cycles = 0;

    // clocks: clk250 runs only while the clock buffer is enabled and the dividers are out of reset
    always #4 cfg_clk = ~cfg_clk;

    initial begin
        #1.3;
        forever begin
            #2;
            clk250 = clock_en && divider_reset_n ? ~clk250 : 1'b0;
        end
    end

    // a small slice: main cursor, residual first and second post-cursors, bounded noise
    logic [6:0]  prbs = 7'h7f;
    logic [15:0] noise_state = 16'hace1;
    logic        before_1 = 1'b0;
    logic        before_2 = 1'b0;

    function automatic int slot(input int lane);
        case (lane)
            0: return 6;
            1: return 2;
            2: return 4;
            3: return 0;
            4: return 7;
            5: return 3;
            6: return 5;
            default: return 1;
        endcase
    endfunction

    always @(negedge clk250) begin
        logic [63:0] decided;
        logic [1:0]  errors;
        int          y;
        int          threshold;
        int          sent;
        for (int p = 0; p < 64; p++) begin
            sent = prbs[6];
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
            noise_state = {noise_state[14:0], noise_state[15] ^ noise_state[13] ^ noise_state[12] ^ noise_state[10]};
            y = int'(noise_state[3:0]) - 8;
            if (!mute) begin
                y += sent ? 100 : -100;
                y += (30 - 2 * int'(tap_code)) * (before_1 ? 1 : -1);
                y += (20 - int'(ctle_code)) * (before_2 ? 1 : -1);
            end else begin
                y -= 2 * int'(tap_code) * (before_1 ? 1 : -1);
            end
            threshold = p % 2 == 0 ? int'($signed(offset_de)) : int'($signed(offset_do));
            decided[p] = y > threshold;
            if (p >= 62) begin
                threshold = 4 * int'(ref_code) + int'($signed(p == 62 ? offset_ee : offset_eo));
                errors[p - 62] = y > threshold;
            end
            before_2 = before_1;
            before_1 = decided[p];
        end
        for (int lane = 0; lane < 8; lane++) begin
            for (int j = 0; j < 8; j++) begin
                data[8 * lane + j] = decided[8 * j + slot(lane)];
            end
        end
        error = errors;
    end

    // every output at every edge of either clock from the release of reset
    task automatic check_outputs;
        logic [OUTPUTS-1:0] unknown;
        unknown = {$isunknown(word), $isunknown(word_clk), $isunknown(cfg_rdata),
                   $isunknown(term_trim), $isunknown(ctle_code), $isunknown(tap_code),
                   $isunknown(tap_enable), $isunknown(tap_complement),
                   $isunknown(ref_code), $isunknown(offset_de), $isunknown(offset_ee),
                   $isunknown(offset_do), $isunknown(offset_eo), $isunknown(bias_en),
                   $isunknown(clock_en), $isunknown(divider_reset_n), $isunknown(mute),
                   $isunknown(locked), $isunknown(fault), 1'b0};
        seen_unknown |= unknown;
    endtask

    always @(posedge cfg_clk or negedge cfg_clk or posedge clk250 or negedge clk250) begin
        if (checking) begin
            check_outputs();
        end
    end

    always @(posedge cfg_clk) begin
        if (checking && locked) locked_cycles++;
        if (checking && !bias_en) idle_cycles++;
        if (checking && fault) fault_cycles++;
    end

    // register access
    task automatic write_register(input logic [7:0] address, input logic [15:0] value);
        @(negedge cfg_clk);
        cfg_addr  = address;
        cfg_wdata = value;
        cfg_write = 1'b1;
        @(negedge cfg_clk);
        cfg_write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address);
        @(negedge cfg_clk);
        cfg_addr = address;
        cfg_read = 1'b1;
        @(negedge cfg_clk);
        cfg_read = 1'b0;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge cfg_clk);
    endtask

    initial begin
        #53.7;
        rst_n    = 1'b1;
        checking = 1'b1;
        wait_cycles(4);

        write_register(8'h04, 16'd8);
        write_register(8'h06, 16'd64);
        for (int address = 0; address < 8'h18; address++) begin
            read_register(8'(address));
        end
        wait_cycles(3000);

        idle = 1'b1;
        wait_cycles(100);
        idle = 1'b0;
        wait_cycles(300);

        write_register(8'h12, 16'd40);
        write_register(8'h99, 16'd1);
        write_register(8'h11, 16'd77);
        write_register(8'h06, 16'd1);
        write_register(8'h00, 16'd1);
        for (int address = 0; address < 8'h18; address++) begin
            read_register(8'(address));
        end
        wait_cycles(1300);

        idle = 1'b1;
        wait_cycles(100);
        idle = 1'b0;
        wait_cycles(1400);

        $display("reset_test_locked_cycles = %0d", locked_cycles);
        $display("reset_test_idle_cycles = %0d", idle_cycles);
        $display("reset_test_fault_cycles = %0d", fault_cycles);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
