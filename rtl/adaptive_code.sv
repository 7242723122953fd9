module adaptive_code #(
    parameter int               WIDTH      = 6,
    parameter bit               SIGNED     = 1'b0,
    parameter int               STEP_WIDTH = 3,
    parameter int               THRESHOLD  = 16,
    parameter logic [WIDTH-1:0] RESET_CODE = '0
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         enable,
    input  logic signed [STEP_WIDTH-1:0] step,
    input  logic                         clear,
    input  logic                         load,
    input  logic [WIDTH-1:0]             load_code,
    input  logic                         window_start,
    output logic [WIDTH-1:0]             code,
    output logic                         at_limit,
    output logic                         steady
);

    localparam int EXTENDED = WIDTH + 1;
    localparam int ACCUMULATOR = $clog2(THRESHOLD + 2 ** (STEP_WIDTH - 1)) + 2;
    localparam logic signed [EXTENDED-1:0] LOWEST = SIGNED ? -(2 ** (WIDTH - 1)) : 0;
    localparam logic signed [EXTENDED-1:0] HIGHEST = SIGNED ? 2 ** (WIDTH - 1) - 1 : 2 ** WIDTH - 1;
    localparam logic signed [ACCUMULATOR-1:0] UPPER = ACCUMULATOR'(THRESHOLD);
    localparam logic signed [ACCUMULATOR-1:0] LOWER = -ACCUMULATOR'(THRESHOLD);

    logic signed [ACCUMULATOR-1:0] accumulator;
    logic signed [ACCUMULATOR-1:0] accumulator_next;
    logic signed [EXTENDED-1:0]    value;
    logic signed [EXTENDED-1:0]    lowest_seen;
    logic signed [EXTENDED-1:0]    highest_seen;
    logic signed [EXTENDED-1:0]    spread;
    logic                          rise;
    logic                          fall;

    assign value = SIGNED ? {code[WIDTH-1], code} : {1'b0, code};
    assign accumulator_next = accumulator + ACCUMULATOR'(step);
    assign rise = accumulator_next >= UPPER;
    assign fall = accumulator_next <= LOWER;
    assign at_limit = value == LOWEST || value == HIGHEST;

    // sign accumulator and code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= RESET_CODE;
            accumulator <= '0;
        end else if (load) begin
            code        <= load_code;
            accumulator <= '0;
        end else if (clear) begin
            accumulator <= '0;
        end else if (enable) begin
            if (rise || fall) begin
                accumulator <= '0;
            end else begin
                accumulator <= accumulator_next;
            end
            if (rise && value != HIGHEST) begin
                code <= code + 1'b1;
            end else if (fall && value != LOWEST) begin
                code <= code - 1'b1;
            end
        end
    end

    // range seen since the window started
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lowest_seen  <= '0;
            highest_seen <= '0;
        end else if (window_start) begin
            lowest_seen  <= value;
            highest_seen <= value;
        end else begin
            if (value < lowest_seen) begin
                lowest_seen <= value;
            end
            if (value > highest_seen) begin
                highest_seen <= value;
            end
        end
    end

    assign spread = highest_seen - lowest_seen;
    assign steady = spread <= 1;

endmodule
