module registers (
    input  logic        cfg_clk,
    input  logic        rst_n,
    input  logic [7:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    input  logic        cfg_write,
    input  logic        cfg_read,
    output logic [15:0] cfg_rdata,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        fault,
    input  logic        trained,
    input  logic        clean_run,
    input  logic        settled,
    input  logic [3:0]  cause,
    input  logic [6:0]  fault_limits,
    input  logic [15:0] error_count,
    input  logic [3:0]  trim,
    input  logic [4:0]  boost,
    input  logic [5:0]  tap,
    input  logic [5:0]  ref_level,
    input  logic [5:0]  offset_de,
    input  logic [5:0]  offset_ee,
    input  logic [5:0]  offset_do,
    input  logic [5:0]  offset_eo,
    input  logic        load_busy,

    output logic        load_send,
    output logic [8:0]  load_data,
    output logic        retrain,
    output logic        clear_errors,
    output logic [9:0]  bias_wait,
    output logic [15:0] calibration_timeout,
    output logic [15:0] training_timeout
);

    localparam logic [7:0] CONTROL             = 8'h00;
    localparam logic [7:0] STATUS              = 8'h01;
    localparam logic [7:0] FAULT_CAUSE         = 8'h02;
    localparam logic [7:0] ERRORS              = 8'h03;
    localparam logic [7:0] BIAS_WAIT           = 8'h04;
    localparam logic [7:0] CALIBRATION_TIMEOUT = 8'h05;
    localparam logic [7:0] TRAINING_TIMEOUT    = 8'h06;
    localparam logic [7:0] CODES               = 8'h10;

    logic       refused_address;
    logic       refused_value;
    logic       refused_busy;
    logic       code_address;
    logic [2:0] code_index;
    logic       mapped;
    logic       in_range;
    logic       command_bits;

    assign code_address = cfg_addr[7:3] == CODES[7:3];
    assign command_bits = cfg_wdata[15:3] == '0;
    assign code_index   = cfg_addr[2:0];

    // writable addresses and the range of each
    always_comb begin
        mapped   = 1'b1;
        in_range = 1'b1;
        if (code_address) begin
            case (code_index)
                3'd0:    in_range = cfg_wdata <= 16'd15;
                3'd1:    in_range = cfg_wdata <= 16'd31;
                3'd2,
                3'd3:    in_range = cfg_wdata <= 16'd63;
                default: in_range = cfg_wdata <= 16'd31 || cfg_wdata >= 16'hffe0;
            endcase
        end else begin
            case (cfg_addr)
                CONTROL:             in_range = command_bits;
                BIAS_WAIT:           in_range = cfg_wdata != '0 && cfg_wdata <= 16'd1023;
                CALIBRATION_TIMEOUT,
                TRAINING_TIMEOUT:    in_range = cfg_wdata != '0;
                default:             mapped = 1'b0;
            endcase
        end
    end

    assign load_send = cfg_write && mapped && in_range && code_address && !load_busy;
    assign load_data = {code_index, cfg_wdata[5:0]};

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_wait           <= 10'd40;
            calibration_timeout <= 16'd64;
            training_timeout    <= 16'd256;
            retrain             <= 1'b0;
            clear_errors        <= 1'b0;
            refused_address     <= 1'b0;
            refused_value       <= 1'b0;
            refused_busy        <= 1'b0;
        end else begin
            retrain      <= 1'b0;
            clear_errors <= 1'b0;
            if (cfg_write) begin
                if (!mapped) begin
                    refused_address <= 1'b1;
                end else if (!in_range) begin
                    refused_value <= 1'b1;
                end else if (code_address && load_busy) begin
                    refused_busy <= 1'b1;
                end else begin
                    case (cfg_addr)
                        CONTROL: begin
                            retrain      <= cfg_wdata[0];
                            clear_errors <= cfg_wdata[1];
                            if (cfg_wdata[2]) begin
                                refused_address <= 1'b0;
                                refused_value   <= 1'b0;
                                refused_busy    <= 1'b0;
                            end
                        end
                        BIAS_WAIT:           bias_wait <= cfg_wdata[9:0];
                        CALIBRATION_TIMEOUT: calibration_timeout <= cfg_wdata;
                        TRAINING_TIMEOUT:    training_timeout <= cfg_wdata;
                        default: ;
                    endcase
                end
            end
        end
    end

    // read-back
    function automatic logic [15:0] signed_code(input logic [5:0] code);
        return {{10{code[5]}}, code};
    endfunction

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg_rdata <= '0;
        end else if (cfg_read) begin
            case (cfg_addr)
                STATUS: cfg_rdata <= {3'd0, settled, clean_run, refused_busy, refused_value,
                                      refused_address, load_busy, trained, fault, locked, state};
                FAULT_CAUSE:         cfg_rdata <= {5'd0, fault_limits, cause};
                ERRORS:              cfg_rdata <= error_count;
                BIAS_WAIT:           cfg_rdata <= {6'd0, bias_wait};
                CALIBRATION_TIMEOUT: cfg_rdata <= calibration_timeout;
                TRAINING_TIMEOUT:    cfg_rdata <= training_timeout;
                8'h10:               cfg_rdata <= {12'd0, trim};
                8'h11:               cfg_rdata <= {11'd0, boost};
                8'h12:               cfg_rdata <= {10'd0, tap};
                8'h13:               cfg_rdata <= {10'd0, ref_level};
                8'h14:               cfg_rdata <= signed_code(offset_de);
                8'h15:               cfg_rdata <= signed_code(offset_ee);
                8'h16:               cfg_rdata <= signed_code(offset_do);
                8'h17:               cfg_rdata <= signed_code(offset_eo);
                default:             cfg_rdata <= '0;
            endcase
        end
    end

endmodule
