module sequencer #(
    parameter int SPACING        = 4,
    parameter int FREEZE_TIMEOUT = 32,
    parameter int WAKE_TIMEOUT   = 128
) (
    input  logic        cfg_clk,
    input  logic        rst_n,
    input  logic        idle,
    input  logic        retrain,
    input  logic [9:0]  bias_wait,
    input  logic [15:0] calibration_timeout,
    input  logic [15:0] training_timeout,
    input  logic        frozen,
    input  logic        clean_run,
    input  logic        settled,
    input  logic        calibration_done,
    input  logic        calibration_limit,
    input  logic        training_done,
    input  logic [6:0]  limits,
    output logic [3:0]  state,
    output logic        bias_en,
    output logic        clock_en,
    output logic        divider_reset_n,
    output logic        mute,
    output logic        calibrate,
    output logic        adapt,
    output logic        run,
    output logic        locked,
    output logic        fault,
    output logic        trained,
    output logic        clear_errors,
    output logic [3:0]  cause,
    output logic [6:0]  fault_limits
);

    localparam logic [3:0] RESET         = 4'd0;
    localparam logic [3:0] BIAS_WAIT     = 4'd1;
    localparam logic [3:0] RELEASE       = 4'd2;
    localparam logic [3:0] CALIBRATE     = 4'd3;
    localparam logic [3:0] TRAIN         = 4'd4;
    localparam logic [3:0] ACTIVE        = 4'd5;
    localparam logic [3:0] FREEZE        = 4'd6;
    localparam logic [3:0] CLOCK_STOP    = 4'd7;
    localparam logic [3:0] DIVIDER_RESET = 4'd8;
    localparam logic [3:0] IDLE          = 4'd9;
    localparam logic [3:0] WAKE_CHECK    = 4'd10;
    localparam logic [3:0] FAULT         = 4'd11;

    localparam logic [3:0] NO_FAULT          = 4'd0;
    localparam logic [3:0] CALIBRATION_TIME  = 4'd1;
    localparam logic [3:0] CALIBRATION_RANGE = 4'd2;
    localparam logic [3:0] TRAINING_MOVING   = 4'd3;
    localparam logic [3:0] TRAINING_ERRORS   = 4'd4;
    localparam logic [3:0] FREEZE_TIME       = 4'd5;
    localparam logic [3:0] WAKE_TIME         = 4'd6;

    logic [21:0] timer;
    logic        restart;
    logic        spaced;
    logic        calibration_late;
    logic        training_late;

    assign spaced           = timer >= 22'(SPACING - 1);
    assign calibration_late = timer >= {calibration_timeout, 6'd0};
    assign training_late    = timer >= {training_timeout, 6'd0};

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= RESET;
            timer           <= '0;
            bias_en         <= 1'b0;
            clock_en        <= 1'b0;
            divider_reset_n <= 1'b0;
            mute            <= 1'b0;
            calibrate       <= 1'b0;
            adapt           <= 1'b0;
            run             <= 1'b0;
            locked          <= 1'b0;
            fault           <= 1'b0;
            trained         <= 1'b0;
            restart         <= 1'b0;
            clear_errors    <= 1'b0;
            cause           <= NO_FAULT;
            fault_limits    <= '0;
        end else begin
            if (timer != '1) begin
                timer <= timer + 1'b1;
            end
            clear_errors <= 1'b0;

            case (state)
                RESET: begin
                    state   <= BIAS_WAIT;
                    timer   <= '0;
                    bias_en <= 1'b1;
                end

                BIAS_WAIT: begin
                    if (timer >= 22'(bias_wait) - 1) begin
                        state           <= RELEASE;
                        timer           <= '0;
                        divider_reset_n <= 1'b1;
                    end
                end

                // dividers leave reset with the clock stopped, then the clock starts
                RELEASE: begin
                    if (spaced) begin
                        timer    <= '0;
                        clock_en <= 1'b1;
                        if (trained) begin
                            state <= WAKE_CHECK;
                            run   <= 1'b1;
                        end else begin
                            state     <= CALIBRATE;
                            mute      <= 1'b1;
                            calibrate <= 1'b1;
                        end
                    end
                end

                CALIBRATE: begin
                    if (calibration_done) begin
                        state     <= TRAIN;
                        timer     <= '0;
                        mute      <= 1'b0;
                        calibrate <= 1'b0;
                        adapt     <= 1'b1;
                        run       <= 1'b1;
                    end else if (calibration_limit || calibration_late) begin
                        state        <= FAULT;
                        timer        <= '0;
                        mute         <= 1'b0;
                        calibrate    <= 1'b0;
                        fault        <= 1'b1;
                        cause        <= calibration_limit ? CALIBRATION_RANGE : CALIBRATION_TIME;
                        fault_limits <= limits;
                    end
                end

                TRAIN: begin
                    if (training_done) begin
                        state        <= ACTIVE;
                        timer        <= '0;
                        locked       <= 1'b1;
                        trained      <= 1'b1;
                        cause        <= NO_FAULT;
                        fault_limits <= '0;
                        clear_errors <= 1'b1;
                    end else if (training_late) begin
                        state        <= FAULT;
                        timer        <= '0;
                        adapt        <= 1'b0;
                        run          <= 1'b0;
                        fault        <= 1'b1;
                        cause        <= settled ? TRAINING_ERRORS : TRAINING_MOVING;
                        fault_limits <= limits;
                    end
                end

                ACTIVE: begin
                    if (idle || retrain) begin
                        state   <= FREEZE;
                        timer   <= '0;
                        adapt   <= 1'b0;
                        run     <= 1'b0;
                        locked  <= 1'b0;
                        restart <= retrain && !idle;
                        trained <= trained && !(retrain && !idle);
                    end
                end

                FAULT: begin
                    if (idle || retrain) begin
                        state   <= FREEZE;
                        timer   <= '0;
                        fault   <= 1'b0;
                        trained <= 1'b0;
                        restart <= retrain && !idle;
                    end
                end

                // a clock that never acknowledges cannot hold the codes, so they are marked untrained
                FREEZE: begin
                    if (frozen || timer >= 22'(FREEZE_TIMEOUT - 1)) begin
                        state    <= CLOCK_STOP;
                        timer    <= '0;
                        clock_en <= 1'b0;
                        if (!frozen) begin
                            trained <= 1'b0;
                            cause   <= FREEZE_TIME;
                        end
                    end
                end

                CLOCK_STOP: begin
                    if (spaced) begin
                        state           <= DIVIDER_RESET;
                        timer           <= '0;
                        divider_reset_n <= 1'b0;
                    end
                end

                DIVIDER_RESET: begin
                    if (spaced) begin
                        timer <= '0;
                        if (restart) begin
                            state   <= BIAS_WAIT;
                            restart <= 1'b0;
                        end else begin
                            state   <= IDLE;
                            bias_en <= 1'b0;
                        end
                    end
                end

                IDLE: begin
                    if (!idle) begin
                        state   <= BIAS_WAIT;
                        timer   <= '0;
                        bias_en <= 1'b1;
                    end
                end

                WAKE_CHECK: begin
                    if (clean_run) begin
                        state  <= ACTIVE;
                        timer  <= '0;
                        adapt  <= 1'b1;
                        locked <= 1'b1;
                    end else if (timer >= 22'(WAKE_TIMEOUT - 1)) begin
                        state        <= FAULT;
                        timer        <= '0;
                        run          <= 1'b0;
                        fault        <= 1'b1;
                        trained      <= 1'b0;
                        cause        <= WAKE_TIME;
                        fault_limits <= limits;
                    end
                end

                default: begin
                    state <= RESET;
                    timer <= '0;
                end
            endcase
        end
    end

endmodule
