module medrx_logic (
    input  logic         clk250,
    input  logic         cfg_clk,
    input  logic         rst_n,
    input  logic [63:0]  data,
    input  logic [1:0]   error,
    output logic [127:0] word,
    output logic         word_clk,
    input  logic [7:0]   cfg_addr,
    input  logic [15:0]  cfg_wdata,
    input  logic         cfg_write,
    input  logic         cfg_read,
    output logic [15:0]  cfg_rdata,
    input  logic         idle,
    output logic [3:0]   term_trim,
    output logic [4:0]   ctle_code,
    output logic [5:0]   tap_code,
    output logic [16:0]  tap_enable,
    output logic [16:0]  tap_complement,
    output logic [5:0]   ref_code,
    output logic [5:0]   offset_de,
    output logic [5:0]   offset_ee,
    output logic [5:0]   offset_do,
    output logic [5:0]   offset_eo,
    output logic         bias_en,
    output logic         clock_en,
    output logic         divider_reset_n,
    output logic         mute,
    output logic         locked,
    output logic         fault
);

    logic        cfg_rst_n;
    logic        fast_rst_n;
    logic [3:0]  state;
    logic        calibrate;
    logic        adapt;
    logic        run;
    logic        trained;
    logic        retrain;
    logic        register_clear;
    logic        sequencer_clear;
    logic        clear_toggle;
    logic [3:0]  cause;
    logic [6:0]  fault_limits;
    logic [9:0]  bias_wait;
    logic [15:0] calibration_timeout;
    logic [15:0] training_timeout;

    reset_sync cfg_reset (.clk(cfg_clk), .rst_n, .rst_n_sync(cfg_rst_n));
    reset_sync fast_reset (.clk(clk250), .rst_n, .rst_n_sync(fast_rst_n));

    // clk250 domain
    logic [63:0] arrival;
    logic [1:0]  error_sample;
    logic        fast_calibrate;
    logic        fast_adapt;
    logic        fast_run;
    logic        fast_clear_toggle;
    logic        fast_clear_before;
    logic        checker_clean;
    logic        checker_clean_run;
    logic [15:0] fast_error_count;
    logic        fast_settled;
    logic        fast_calibration_done;
    logic        fast_calibration_limit;
    logic        fast_training_done;
    logic [6:0]  fast_limits;
    logic        fast_frozen;
    logic        fast_load;
    logic [8:0]  fast_load_data;

    word_path words (
        .clk250, .rst_n(fast_rst_n), .data, .error, .arrival, .error_sample, .word, .word_clk
    );

    sync_bit calibrate_sync (.clk(clk250), .rst_n(fast_rst_n), .d(calibrate), .q(fast_calibrate));
    sync_bit adapt_sync (.clk(clk250), .rst_n(fast_rst_n), .d(adapt), .q(fast_adapt));
    sync_bit run_sync (.clk(clk250), .rst_n(fast_rst_n), .d(run), .q(fast_run));
    sync_bit clear_sync (.clk(clk250), .rst_n(fast_rst_n), .d(clear_toggle), .q(fast_clear_toggle));

    always_ff @(posedge clk250 or negedge fast_rst_n) begin
        if (!fast_rst_n) begin
            fast_clear_before <= 1'b0;
            fast_frozen       <= 1'b0;
        end else begin
            fast_clear_before <= fast_clear_toggle;
            fast_frozen       <= !fast_calibrate && !fast_adapt && !fast_run;
        end
    end

    prbs_checker sequence_check (
        .clk250, .rst_n(fast_rst_n), .enable(fast_run),
        .clear(fast_clear_toggle != fast_clear_before), .arrival, .clean(checker_clean),
        .clean_run(checker_clean_run), .error_count(fast_error_count)
    );

    adaptation adapter (
        .clk250, .rst_n(fast_rst_n), .arrival, .error_sample, .calibrate(fast_calibrate),
        .adapt(fast_adapt), .checker_clean, .load(fast_load), .load_index(fast_load_data[8:6]),
        .load_code(fast_load_data[5:0]), .trim(term_trim), .boost(ctle_code), .tap(tap_code),
        .ref_level(ref_code), .offset_de, .offset_ee, .offset_do, .offset_eo,
        .settled(fast_settled), .calibration_done(fast_calibration_done),
        .calibration_limit(fast_calibration_limit), .training_done(fast_training_done),
        .limits(fast_limits)
    );

    tap_decoder tap_elements (
        .clk(clk250), .rst_n(fast_rst_n), .code(tap_code), .enable(tap_enable), .complement(tap_complement)
    );

    // crossings
    logic        frozen;
    logic        clean_run;
    logic        settled;
    logic        calibration_done;
    logic        calibration_limit;
    logic        training_done;
    logic        idle_seen;
    logic        load_send;
    logic        load_busy;
    logic [8:0]  load_data;
    logic [67:0] snapshot;

    sync_bit #(.RESET_VALUE(1'b0)) frozen_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(fast_frozen), .q(frozen));
    sync_bit clean_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(checker_clean_run), .q(clean_run));
    sync_bit settled_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(fast_settled), .q(settled));
    sync_bit done_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(fast_calibration_done), .q(calibration_done));
    sync_bit limit_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(fast_calibration_limit), .q(calibration_limit));
    sync_bit trained_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(fast_training_done), .q(training_done));
    sync_bit idle_sync (.clk(cfg_clk), .rst_n(cfg_rst_n), .d(idle), .q(idle_seen));

    toggle_bridge #(.WIDTH(9)) load_bridge (
        .source_clk(cfg_clk), .source_rst_n(cfg_rst_n), .send(load_send), .source_data(load_data),
        .busy(load_busy), .target_clk(clk250), .target_rst_n(fast_rst_n), .updated(fast_load),
        .target_data(fast_load_data)
    );

    // codes, count and limits are copied to cfg_clk continuously and keep their last copy while clk250 is stopped
    toggle_bridge #(
        .WIDTH(68),
        .RESET_DATA({7'd0, 16'd0, 24'd0, 6'd32, 6'd32, 5'd16, 4'd8})
    ) status_bridge (
        .source_clk(clk250), .source_rst_n(fast_rst_n), .send(1'b1),
        .source_data({fast_limits, fast_error_count, offset_eo, offset_do, offset_ee, offset_de,
                      ref_code, tap_code, ctle_code, term_trim}),
        .busy(), .target_clk(cfg_clk), .target_rst_n(cfg_rst_n), .updated(), .target_data(snapshot)
    );

    // cfg_clk domain
    sequencer control (
        .cfg_clk, .rst_n(cfg_rst_n), .idle(idle_seen), .retrain, .bias_wait, .calibration_timeout,
        .training_timeout, .frozen, .clean_run, .settled, .calibration_done, .calibration_limit,
        .training_done, .limits(snapshot[67:61]), .state, .bias_en, .clock_en, .divider_reset_n,
        .mute, .calibrate, .adapt, .run, .locked, .fault, .trained, .clear_errors(sequencer_clear),
        .cause, .fault_limits
    );

    always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
        if (!cfg_rst_n) begin
            clear_toggle <= 1'b0;
        end else if (register_clear || sequencer_clear) begin
            clear_toggle <= ~clear_toggle;
        end
    end

    registers register_block (
        .cfg_clk, .rst_n(cfg_rst_n), .cfg_addr, .cfg_wdata, .cfg_write, .cfg_read, .cfg_rdata,
        .state, .locked, .fault, .trained, .clean_run, .settled, .cause, .fault_limits,
        .error_count(snapshot[60:45]), .trim(snapshot[3:0]), .boost(snapshot[8:4]),
        .tap(snapshot[14:9]), .ref_level(snapshot[20:15]), .offset_de(snapshot[26:21]),
        .offset_ee(snapshot[32:27]), .offset_do(snapshot[38:33]), .offset_eo(snapshot[44:39]),
        .load_busy, .load_send, .load_data, .retrain, .clear_errors(register_clear), .bias_wait,
        .calibration_timeout, .training_timeout
    );

endmodule
