module prbs_checker (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [63:0] arrival,
    output logic        clean,
    output logic        clean_run,
    output logic [15:0] error_count
);

    localparam logic [3:0] RUN_LENGTH = 4'd8;

    logic [6:0]  previous;
    logic [70:0] stream;
    logic [63:0] mismatch;
    logic [6:0]  mismatches;
    logic [16:0] total;
    logic        primed;
    logic [3:0]  clean_cycles;

    // b[k] = b[k-6] ^ b[k-7], predicted from the received bits themselves
    assign stream = {arrival, previous};

    always_comb begin
        mismatches = '0;
        for (int p = 0; p < 64; p++) begin
            mismatch[p] = stream[p + 7] ^ stream[p + 1] ^ stream[p];
            mismatches  = mismatches + 7'(mismatch[p]);
        end
    end

    assign total = {1'b0, error_count} + 17'(mismatches);

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            previous     <= '0;
            primed       <= 1'b0;
            clean        <= 1'b0;
            clean_cycles <= '0;
            error_count  <= '0;
        end else begin
            previous <= arrival[63:57];
            primed   <= enable;

            // an all-zero group is the stuck state of the sequence and never counts as clean
            clean <= enable && primed && mismatch == '0 && arrival != '0;

            if (!enable || !clean) begin
                clean_cycles <= '0;
            end else if (clean_cycles != RUN_LENGTH) begin
                clean_cycles <= clean_cycles + 1'b1;
            end

            if (clear) begin
                error_count <= '0;
            end else if (enable && primed) begin
                error_count <= total[16] ? 16'hffff : total[15:0];
            end
        end
    end

    assign clean_run = clean_cycles == RUN_LENGTH;

endmodule
