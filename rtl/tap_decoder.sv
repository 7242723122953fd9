module tap_decoder #(
    parameter logic [5:0] RESET_CODE = 6'd32
) (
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

    // Every enable and every complement has a flop of its own, so all the summers' switches move on
    // one clk250 edge and no gate stands between a flop and its switch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable     <= elements(RESET_CODE);
            complement <= ~elements(RESET_CODE);
        end else begin
            enable     <= elements(code);
            complement <= ~elements(code);
        end
    end

endmodule
