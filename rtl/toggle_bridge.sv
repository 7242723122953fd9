module toggle_bridge #(
    parameter int               WIDTH      = 8,
    parameter logic [WIDTH-1:0] RESET_DATA = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] source_data,
    output logic             busy,

    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic             updated,
    output logic [WIDTH-1:0] target_data
);

    logic             request;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic             request_seen;
    logic             received;
    logic [WIDTH-1:0] hold;

    // source side
    sync_bit ack_sync (
        .clk  (source_clk),
        .rst_n(source_rst_n),
        .d    (acknowledge),
        .q    (acknowledge_seen)
    );

    assign busy = request != acknowledge_seen;

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            request <= 1'b0;
            hold    <= '0;
        end else if (send && !busy) begin
            request <= ~request;
            hold    <= source_data;
        end
    end

    // target side
    sync_bit req_sync (
        .clk  (target_clk),
        .rst_n(target_rst_n),
        .d    (request),
        .q    (request_seen)
    );

    assign received = request_seen != acknowledge;

    // hold is stable from the toggle until the acknowledge returns, so it is sampled without a synchroniser
    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            acknowledge <= 1'b0;
            updated     <= 1'b0;
            target_data <= RESET_DATA;
        end else begin
            updated <= received;
            if (received) begin
                acknowledge <= ~acknowledge;
                target_data <= hold;
            end
        end
    end

endmodule
