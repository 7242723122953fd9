module tap_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic [16:0] enable,
    output logic [16:0] complement
);

    // bit 0 and bit 1 cells, then units 1 to 15 of bits 2 to 5 in thermometer order
    function automatic logic [16:0] elements(input logic [5:0] value);
        logic [16:0] result;
        result[1:0] = value[1:0];
        for (int unit = 1; unit < 16; unit++) begin
            result[unit + 1] = value[5:2] >= 4'(unit);
        end
        return result;
    endfunction

    // Every enable and complement leaves a flop of its own with no gate behind it, so one clk250
    // edge moves all the summers' switches. The kit has no flop that sets, and a set flop is built
    // as a reset flop with an inverter at its output, so both words reset to zero: every element of
    // both dacs stays off until clk250 first runs.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable     <= '0;
            complement <= '0;
        end else begin
            enable     <= elements(code);
            complement <= ~elements(code);
        end
    end

endmodule
