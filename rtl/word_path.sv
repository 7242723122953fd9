module word_path (
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [63:0]  data,
    input  logic [1:0]   error,
    output logic [63:0]  arrival,
    output logic [1:0]   error_sample,
    output logic [127:0] word,
    output logic         word_clk
);

    // lanes e0 e1 e2 e3 o0 o1 o2 o3 take places 6 2 4 0 7 3 5 1 in each group of eight
    localparam logic [23:0] ORDER = {3'd1, 3'd5, 3'd3, 3'd7, 3'd0, 3'd4, 3'd2, 3'd6};

    logic [63:0] ordered;
    logic [63:0] earlier;
    logic        phase;

    always_comb begin
        for (int lane = 0; lane < 8; lane++) begin
            for (int j = 0; j < 8; j++) begin
                ordered[8 * j + int'(ORDER[3 * lane +: 3])] = data[8 * lane + j];
            end
        end
    end

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            arrival      <= '0;
            error_sample <= '0;
            earlier      <= '0;
            word         <= '0;
            phase        <= 1'b0;
        end else begin
            arrival      <= ordered;
            error_sample <= error;
            phase        <= ~phase;
            if (phase) begin
                word <= {ordered, earlier};
            end else begin
                earlier <= ordered;
            end
        end
    end

    // word changes as word_clk falls, so the receiver samples it on the rising edge
    assign word_clk = phase;

endmodule
