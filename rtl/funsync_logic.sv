// Funsync logic top: start-up, loop control, calibration, monitor and register block.
module funsync_logic #(
    parameter logic [20:0] FCW_RESET       = 21'd1028915,  // 15.7 in 5.16
    parameter logic [8:0]  MODE_RESET      = 9'd0,
    parameter logic [4:0]  BAND_RESET      = 5'd16,
    parameter logic [15:0] INTEGRAL_RESET  = 16'h8000,     // stored FINE integrator, 128.0 in 8.8
    parameter logic [7:0]  FINE_RESET      = 8'd128,
    parameter logic [7:0]  BIAS_WAIT_RESET = 8'd10,
    parameter logic [15:0] K_REF_RESET     = 16'd29408,    // 3676 DTC codes a reference period, 13.3
    parameter logic [7:0]  TDC_STAGE_RESET = 8'd108,       // 6.75 DTC codes a TDC stage, 4.4
    parameter logic [15:0] DCO_GAIN_RESET  = 16'd34871,    // 136.2 FINE codes a unit of FCW, 8.8
    parameter logic [15:0] STEP_UP_RESET   = 16'hdff7,     // stored band steps, -64.07 and 71.38 FINE codes, signed 9.7
    parameter logic [15:0] STEP_DOWN_RESET = 16'd9136,
    parameter logic [2:0]  TRIM_RESET      = 3'd1,       // bias starving-current trim of a full start
    // stored K_DTC and TDC_GAIN of the channel FCW_RESET, as the dividers give them from the values above
    parameter logic [15:0] K_DTC_RESET     = 16'(((44'(K_REF_RESET) << 28) / 44'(FCW_RESET)) >> 8),
    parameter logic [15:0] TDC_GAIN_RESET  = 16'((27'(TDC_STAGE_RESET) << 19) / 27'(K_DTC_RESET))
) (
    input  logic       fref,
    input  logic       ckr,
    input  logic       div32,
    input  logic       rst_n,
    input  logic       por_n,          // register block and stored values
    input  logic [7:0] tdc,
    input  logic [4:0] vpa,
    input  logic       sclk,
    input  logic       scs_n,
    input  logic       sdi,
    output logic       sdo,
    output logic       bias_en,
    output logic       dco_en,
    output logic [2:0] trim,
    output logic [4:0] band,
    output logic [7:0] fine,
    output logic [8:0] dtc_code,
    output logic       out_en,
    output logic       lock,
    output logic       lock_lost,
    output logic       ref_lost,
    output logic       cal_fail,
    output logic       fcw_refused
);

    // STATES
    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] PREPARE = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] MEASURE = 3'd4;
    localparam logic [2:0] GEARS   = 3'd5;
    localparam logic [2:0] LOCKED  = 3'd6;
    localparam logic [2:0] GATE    = 3'd7;

    // TIMING IN REFERENCE CYCLES
    localparam logic [8:0] ACQUIRE_CAL   = 9'd200;   // 4 MHz gear with calibration
    localparam logic [8:0] ACQUIRE_PLAIN = 9'd50;
    localparam logic [8:0] ACQUIRE_SLEWED = 9'd100;  // calibration channel once K_REF has stopped slewing
    localparam logic [8:0] GEAR_2MHZ     = 9'd100;
    localparam logic [8:0] GEAR_1MHZ     = 9'd150;
    localparam logic [8:0] SETTLE        = 9'd12;    // least settling of a gain measurement step
    localparam logic [8:0] SETTLE_LIMIT  = 9'd96;    // settling without a quiet loop
    localparam logic [5:0] TRACK_HOLD    = 6'd32;
    localparam logic [5:0] TRACK_WIDE    = 6'd48;    // after a band-tracking step, 4 and 2 MHz gears first
    localparam logic [8:0] STORED_LIMIT  = 9'd400;   // lock of a stored start, 8 us

    // FIXED VALUES
    localparam logic [15:0] PHE_FULL     = 16'd205;                  // 0.2 DCO period, 6.10
    localparam logic [15:0] PHE_FULL_WIDE = 16'd307;                 // 0.3 DCO period, 4 MHz gear
    localparam logic [15:0] PHE_FULL_NEAR = 16'd154;                 // 0.15 DCO period, stored pull-in
    localparam logic [20:0] QUARTER      = 21'd16384;                // 0.25 in 5.16
    localparam logic [15:0] FINE_MIDDLE  = 16'h8000;                 // 128.0, 8.8
    localparam logic signed [27:0] FINE_REACH = 28'sd491520;         // 120 codes, 16.12
    localparam logic signed [27:0] TRACK_EDGE = 28'sd458752;         // 112 codes from mid-scale
    localparam logic [7:0]         FINE_LOW_EDGE  = 8'd16;           // band tracking on FINE itself
    localparam logic [7:0]         FINE_HIGH_EDGE = 8'd239;

    // Within 1/8 of an integer the 4 MHz gear tracks the DTC's slow sawtooth out, so such a channel
    // calibrates on a calibration channel a quarter away
    function automatic logic near_integer(input logic [15:0] frac);
        near_integer = frac != 16'd0 && (frac < 16'h2000 || frac > 16'he000);
    endfunction

    function automatic logic busy_fraction(input logic [15:0] frac);
        busy_fraction = frac != 16'd0 && !near_integer(frac);
    endfunction

    // Beyond 1/32 of an integer the 1 MHz gear leaves the calibration a gain error to see in lock
    function automatic logic trackable(input logic [15:0] frac);
        trackable = frac >= 16'h0800 && frac <= 16'hf800;
    endfunction

    // REGISTER BLOCK
    logic [20:0] spi_fcw;
    logic        spi_load_toggle;
    logic        spi_clear_toggle;
    logic [8:0]  spi_mode;
    logic        spi_mode_toggle;
    logic [4:0]  spi_band_set;
    logic [7:0]  spi_fine_set;
    logic [7:0]  spi_bias_wait;
    logic [15:0] spi_k_ref;
    logic [7:0]  spi_tdc_stage;
    logic [15:0] spi_dco_gain;
    logic [15:0] status_word;
    logic [15:0] k_ref_published;
    logic [15:0] track_published;
    logic [15:0] gain_published;
    logic [2:0]  trim_published;
    logic [4:0]  stored_band_set;
    logic [15:0] stored_integral_set;
    logic [15:0] stored_k_ref_set;
    logic [15:0] stored_gain_set;
    logic [15:0] stored_step_up_set;
    logic [15:0] stored_step_down_set;
    logic [2:0]  stored_trim_set;
    logic [6:0]  stored_toggles;
    logic [4:0]  stored_band_published;
    logic [15:0] stored_integral_published;
    logic [15:0] stored_k_ref_published;
    logic [15:0] stored_gain_published;
    logic [15:0] stored_step_up_published;
    logic [15:0] stored_step_down_published;
    logic [2:0]  stored_trim_published;

    funsync_spi #(
        .FCW_RESET       (FCW_RESET),
        .MODE_RESET      (MODE_RESET),
        .BAND_RESET      (BAND_RESET),
        .INTEGRAL_RESET  (INTEGRAL_RESET),
        .FINE_RESET      (FINE_RESET),
        .BIAS_WAIT_RESET (BIAS_WAIT_RESET),
        .K_REF_RESET     (K_REF_RESET),
        .TDC_STAGE_RESET (TDC_STAGE_RESET),
        .DCO_GAIN_RESET  (DCO_GAIN_RESET),
        .STEP_UP_RESET   (STEP_UP_RESET),
        .STEP_DOWN_RESET (STEP_DOWN_RESET),
        .TRIM_RESET      (TRIM_RESET)
    ) registers (
        .por_n         (por_n),
        .sclk          (sclk),
        .scs_n         (scs_n),
        .sdi           (sdi),
        .sdo           (sdo),
        .fcw_valid     (spi_fcw),
        .load_toggle   (spi_load_toggle),
        .clear_toggle  (spi_clear_toggle),
        .fcw_refused   (fcw_refused),
        .mode          (spi_mode),
        .mode_toggle   (spi_mode_toggle),
        .band_set      (spi_band_set),
        .fine_set      (spi_fine_set),
        .bias_wait     (spi_bias_wait),
        .k_ref_preset  (spi_k_ref),
        .tdc_stage     (spi_tdc_stage),
        .dco_gain      (spi_dco_gain),
        .stored_band_set     (stored_band_set),
        .stored_integral_set (stored_integral_set),
        .stored_k_ref_set    (stored_k_ref_set),
        .stored_gain_set     (stored_gain_set),
        .stored_step_up_set  (stored_step_up_set),
        .stored_step_down_set (stored_step_down_set),
        .stored_trim_set     (stored_trim_set),
        .stored_toggles      (stored_toggles),
        .status        (status_word),
        .k_ref         (k_ref_published),
        .track_count   (track_published),
        .gain_measured (gain_published),
        .trim          (trim_published),
        .stored_band     (stored_band_published),
        .stored_integral (stored_integral_published),
        .stored_k_ref    (stored_k_ref_published),
        .stored_gain     (stored_gain_published),
        .stored_step_up  (stored_step_up_published),
        .stored_step_down (stored_step_down_published),
        .stored_trim      (stored_trim_published)
    );

    // SEQUENCER AND MONITOR
    // Reset leaves the FREF domain through two flops, because FREF runs while reset is released.
    logic gap_toggle;
    logic gap_ckr;
    logic fref_rst_n;

    funsync_sync #(.WIDTH(1), .RESET(1'b0)) fref_reset (
        .clk   (fref),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (fref_rst_n)
    );

    funsync_sequencer #(.BIAS_WAIT_RESET(BIAS_WAIT_RESET)) sequencer (
        .fref      (fref),
        .rst_n     (fref_rst_n),
        .bias_wait (spi_bias_wait),
        .bias_en   (bias_en),
        .dco_en    (dco_en)
    );

    funsync_monitor monitor (
        .fref       (fref),
        .div32      (div32),
        .ckr        (ckr),
        .rst_n      (rst_n),
        .ref_lost   (ref_lost),
        .gap_toggle (gap_toggle),
        .gap_ckr    (gap_ckr)
    );

    // CONFIGURATION INTO THE CKR DOMAIN
    logic [20:0] cfg_fcw;
    logic [8:0]  mode_synced;
    logic [8:0]  cfg_mode;         // applied mode
    logic [4:0]  cfg_band_set;
    logic [7:0]  cfg_fine_set;
    logic [15:0] cfg_k_ref;
    logic [7:0]  cfg_tdc_stage;
    logic [15:0] cfg_dco_gain;
    logic [7:0]  cfg_bias_wait;
    logic [4:0]  cfg_toggles;      // load, clear, gap, SCS_N, mode

    funsync_sync #(.WIDTH(21), .RESET(FCW_RESET)) fcw_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_fcw), .q (cfg_fcw));
    funsync_sync #(.WIDTH(9), .RESET(MODE_RESET)) mode_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_mode), .q (mode_synced));
    funsync_sync #(.WIDTH(5), .RESET(BAND_RESET)) band_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_band_set), .q (cfg_band_set));
    funsync_sync #(.WIDTH(8), .RESET(FINE_RESET)) fine_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_fine_set), .q (cfg_fine_set));
    funsync_sync #(.WIDTH(16), .RESET(K_REF_RESET)) k_ref_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_k_ref), .q (cfg_k_ref));
    funsync_sync #(.WIDTH(8), .RESET(TDC_STAGE_RESET)) stage_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_tdc_stage), .q (cfg_tdc_stage));
    funsync_sync #(.WIDTH(16), .RESET(DCO_GAIN_RESET)) gain_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_dco_gain), .q (cfg_dco_gain));
    funsync_sync #(.WIDTH(8), .RESET(BIAS_WAIT_RESET)) bias_wait_sync (
        .clk (ckr), .rst_n (rst_n), .d (spi_bias_wait), .q (cfg_bias_wait));
    funsync_sync #(.WIDTH(5), .RESET(5'b01000)) toggle_sync (
        .clk (ckr), .rst_n (rst_n), .d ({spi_mode_toggle, scs_n, gap_toggle, spi_clear_toggle, spi_load_toggle}),
        .q (cfg_toggles));

    logic integer_n;
    logic open_loop;
    logic band_override;
    logic gear_force;
    logic [1:0] gear_set;
    logic cal_freeze;
    logic out_en_force;
    logic stored;

    assign integer_n     = cfg_mode[0];
    assign open_loop     = cfg_mode[1];
    assign band_override = cfg_mode[2];
    assign gear_force    = cfg_mode[3];
    assign gear_set      = cfg_mode[5:4];
    assign cal_freeze    = cfg_mode[6];
    assign out_en_force  = cfg_mode[7];
    assign stored        = cfg_mode[8];

    localparam logic [8:0] MODE_MOVES   = 9'h007;    // integer-N, open loop, band override
    localparam logic [8:0] MODE_RESTART = 9'h006;    // open loop, band override

    // RESTART
    // The register block keeps its values through RST_N, but the synchronisers restart from the reset
    // parameters. START therefore takes FCW and MODE only after four CKR edges, when the register
    // values have passed, and toggles count as events only from then on.
    // The snapshot's CKR retimers have no reset, and powered up high they let CKR follow the reference
    // with the DCO off. START therefore also waits until DCO_EN has passed a synchroniser on CKR.
    logic [2:0] restart_count;
    logic       config_ready;
    logic       dco_seen;

    funsync_sync dco_sync (
        .clk   (ckr),
        .rst_n (rst_n),
        .d     (dco_en),
        .q     (dco_seen)
    );

    assign config_ready = restart_count == 3'd4 && dco_seen;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            restart_count <= '0;
        else if (restart_count != 3'd4)
            restart_count <= restart_count + 3'd1;
    end

    // TOGGLE EVENTS
    // The load and mode toggles get one more flop, so the bits beside them have settled when they are seen.
    logic [3:0] toggle_last;
    logic       load_delayed;
    logic       mode_delayed;
    logic       load_event;
    logic       clear_event;
    logic       gap_event;
    logic       mode_event;

    assign load_event  = config_ready && load_delayed != toggle_last[0];
    assign clear_event = config_ready && cfg_toggles[1] != toggle_last[1];
    assign gap_event   = config_ready && cfg_toggles[2] != toggle_last[2];
    assign mode_event  = config_ready && mode_delayed != toggle_last[3];

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            load_delayed <= 1'b0;
            mode_delayed <= 1'b0;
            toggle_last  <= '0;
        end else begin
            load_delayed <= cfg_toggles[0];
            mode_delayed <= cfg_toggles[4];
            toggle_last  <= {mode_delayed, cfg_toggles[2:1], load_delayed};
        end
    end

    // CONTROL STATE
    logic [2:0]  state;
    logic [8:0]  count;
    logic [2:0]  measure_step;
    logic [20:0] fcw_request;
    logic [20:0] fcw_work;
    logic [20:0] fcw_next;
    logic        parked;
    logic        calibration_channel;
    logic        measured;
    logic        ever_locked;
    logic        calibration_done;       // K_REF has settled on a busy channel since reset
    logic        calibrated_before;      // calibration_done when this channel was applied
    logic        out_en_q;
    logic        open_out;               // the FINE and BAND pins hold the open-loop codes
    logic        lock_lost_q;
    logic [4:0]  band_q;
    logic        band_pending;
    logic [4:0]  band_target;
    logic [8:0]  band_edges;
    logic [15:0] gain;
    logic        search_start;
    logic        cal_prepare;
    logic        cal_apply;
    logic        cal_seed;
    logic        load_q;
    logic signed [27:0] load_value_q;
    logic        align_soon;
    logic        align_q;
    logic signed [27:0] preload_delta;
    logic signed [27:0] base_value;      // integrator before a measurement step
    logic signed [31:0] average_sum;
    logic        averaging;
    logic [3:0]  average_count;
    logic signed [27:0] step_up;         // integrator change for BAND + 1
    logic signed [27:0] step_down;       // integrator change for BAND - 1
    logic        up_valid;
    logic        down_valid;
    logic        step_raised;            // FCW was stepped up in the gain measurement
    logic        long_step;              // the stepped FCW also calibrates the DTC
    logic [5:0]  track_hold;
    logic        track_stepped;          // track_hold counts down from a band-tracking step
    logic [3:0]  tdc_last;               // TDC reading of the last filter update
    logic        runaway;
    logic [15:0] track_count;
    logic [8:0]  mode_next;              // last MODE taken from the register block
    logic        mode_wait;              // a code-moving mode change waits for the gate
    logic        mode_count;
    logic        mode_change;
    logic        mode_apply;
    logic        mode_restart;
    logic [8:0]  acquire_cycles;
    logic        hop_now;                // the calibration channel hops straight from its measurement
    logic        stored_run;             // a stored start, until its lock or its fallback
    logic        k_ref_stored;           // the K_REF preset comes from the stored registers
    logic        stored_miss;            // a stored start fell back to the band search
    logic [8:0]  stored_cycles;
    logic        stored_fallback;
    logic        lock_last;
    logic [4:0]  stored_band;
    logic [15:0] stored_integral;        // 8.8, FINE codes
    logic [15:0] stored_k_ref;
    logic [15:0] stored_gain;
    logic [15:0] stored_step_up;         // signed 9.7, FINE codes
    logic [15:0] stored_step_down;
    logic [2:0]  stored_trim;
    logic [15:0] stored_k_dtc;           // 9.7, of the channel stored_fcw
    logic [15:0] stored_tdc_gain;
    logic [20:0] stored_fcw;
    logic        stored_exact;           // stored K_DTC still belongs to the stored K_REF
    logic signed [27:0] stored_value;    // integrator of the stored FINE
    logic        seek_channel;           // the gains and FCW in use are the stored channel's
    logic        stored_codes;           // START drives the stored codes of its own channel
    logic        seek_early;             // the code search may run in START, on the stored codes
    logic        seek_allowed;
    logic        seeded;                 // the stored gains were seeded at the last edge
    logic        seek_q;                 // the stored start searches the DTC code
    logic        seek_next;
    logic        seek_found;             // and has aligned on a reading inside the TDC's range
    logic        seek_hit;
    logic [15:0] seek_step;

    logic [2:0]  trim_q;
    logic [7:0]  trim_wait;              // CKR cycles of bias wait left after a TRIM change
    logic        trim_ready;             // TRIM is the stored start's and has settled

    logic [20:0] fcw_target;
    logic [20:0] load_target;
    logic        load_moves;             // a new channel, or a retry after CAL_FAIL

    assign fcw_target  = integer_n ? {fcw_request[20:16], 16'd0} : fcw_request;
    assign load_target = integer_n ? {cfg_fcw[20:16], 16'd0} : cfg_fcw;
    assign load_moves  = load_event && (load_target != fcw_target || cal_fail);
    assign trim_ready  = trim_wait == 8'd0 && trim_q == stored_trim;

    // MODE CHANGES
    // Bits that move no code apply at the toggle. The others first drop OUT_EN and LOCK and apply
    // two cycles later, the delay that a channel load leaves in GATE.
    assign mode_change  = mode_event && ((mode_synced ^ cfg_mode) & MODE_MOVES) != 9'd0;
    assign mode_apply   = mode_wait && mode_count && !mode_event;
    assign mode_restart = ((mode_next ^ cfg_mode) & MODE_RESTART) != 9'd0;

    // INPUT REGISTERS
    // TDC and VPA settle only about two CKV periods before CKR, so they are registered first. FINE
    // and BAND move at the edge after the capture, 1.15 to 1.4 reference cycles after the FREF edge
    // that was measured.
    logic [7:0] tdc_q;
    logic [4:0] vpa_q;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            tdc_q <= '0;
            vpa_q <= '0;
        end else begin
            tdc_q <= tdc;
            vpa_q <= vpa;
        end
    end

    // PHASE DETECTOR
    logic        [8:0]  phase_code;
    logic signed [15:0] phe;
    logic               phe_valid;
    logic               full_scale;
    logic        [15:0] fraction;
    logic        [4:0]  count_error;
    logic        [15:0] k_dtc;
    logic        [15:0] tdc_gain;
    logic        [15:0] tdc_gain_next;
    logic               align;
    logic               vpa_jump;

    assign align = align_q || vpa_jump || seek_hit;

    /* verilator lint_off PINCONNECTEMPTY */
    funsync_phase #(.LOOKAHEAD(1'b1), .TDC_TABLE(1'b1)) phase (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .tdc         (tdc_q),
        .vpa         (vpa_q),
        .fcw         (fcw_work),
        .acc_preset  (21'd0),
        .k_dtc       (k_dtc),
        .tdc_gain    (tdc_gain),
        .tdc_gain_next (tdc_gain_next),
        .park        (parked && !seek_q && !seek_found),
        .align       (align),
        .search      (seek_q),
        .search_next (seek_next),
        .search_step (seek_step),
        .dtc_code    (phase_code),
        .fraction    (fraction),
        .count_error (count_error),
        .phe         (phe),
        .phe_valid   (phe_valid),
        .full_scale  (full_scale),
        .phe_monitor ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // REFERENCE RETURN
    // After the first lock, the first CKR edge whose registered count comes from after a flagged gap
    // realigns and skips its filter update, so no count from across the gap reaches the filter. That
    // is the second returning edge, since the first one still computes with the inputs registered
    // before the gap. It realigns only once, because the TDC reading of the next edge was taken with
    // a code predicted before the realignment. A VPA increment outside FCW +- 2, or a count two or
    // more cycles off, is taken the same way, for a gap too short to raise REF_LOST.
    logic [20:0] increment_bias;     // 2 - FCW
    logic [4:0]  increment_shift;
    logic [31:0] increment_pattern;
    logic [31:0] increment_mask;     // VPA readings whose increment lies within FCW +- 2
    logic        increment_fits;
    logic        rule_armed;
    logic        count_jump;
    logic        gap_seen;       // the gap flag was up at the last edge
    logic        gap_taken;      // the flagged gap has realigned
    logic        gap_return;

    // The increment less FCW lies within +- 2 when the increment plus 2 - FCW lies in 0 to 4. The
    // readings that would pass are marked a cycle ahead from the present one, so the next reading
    // only selects a bit and the realignment it raises comes early in the cycle. FCW holds still in
    // the states that arm the rule, so the mask is never stale there.
    assign increment_bias    = 21'h20000 - fcw_work;
    assign increment_shift   = increment_bias[20:16] - vpa_q;
    assign increment_pattern = {27'd0, increment_bias[15:0] == 16'd0, 4'b1111};
    assign increment_fits    = increment_mask[vpa_q];
    assign rule_armed      = ever_locked && (state == GEARS || state == LOCKED) && !align_q && !parked;
    assign count_jump      = $signed(count_error) > 5'sd1 || $signed(count_error) < -5'sd1;
    assign gap_return      = gap_seen && !gap_taken;
    assign vpa_jump        = rule_armed && (gap_return || count_jump || !increment_fits);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            gap_seen       <= 1'b0;
            gap_taken      <= 1'b0;
            increment_mask <= '0;
        end else begin
            gap_seen       <= gap_ckr;
            gap_taken      <= gap_seen;
            increment_mask <= (increment_pattern >> increment_shift) | (increment_pattern << (6'd32 - 6'(increment_shift)));
        end
    end

    // QUIET LOOP
    // Cycles in a row with the count in agreement and the TDC within two stages of mid-scale.
    // Acquisition ends after 16 of them and each gain measurement step waits for 8, because a
    // saturated TDC biases the settled integrator.
    logic [4:0] quiet;
    logic [3:0] tdc_ones;

    always_comb begin
        tdc_ones = 4'd0;
        for (int i = 0; i < 8; i++)
            tdc_ones = tdc_ones + {3'd0, tdc_q[i]};
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            quiet <= '0;
        else if (!phe_valid || count_error != 5'd0 || tdc_ones < 4'd2 || tdc_ones > 4'd6)
            quiet <= '0;
        else if (quiet != 5'd16)
            quiet <= quiet + 5'd1;
    end

    // STORED ALIGNMENT
    // A reading counts only when the count has moved since the last one. With the DCO still off, CKR
    // can run from retimers that powered up high, and the TDC then holds its power-up word.
    logic [4:0] vpa_last;

    // A stored start slips the reference accumulator back by six TDC stages a cycle, so the DTC code
    // rises in steps shorter than the seven stages inside the TDC's ends, until the TDC reads inside,
    // and then aligns on that reading. Its first reading is the parked code's. An exact start on its
    // stored channel seeds the stored gains and drives the stored codes from reset, so it searches
    // while START waits for its configuration, from the first reference edge on the stored codes. Any
    // other stored start searches from ACQUIRE.
    assign seek_channel = stored_exact && fcw_target == stored_fcw && fcw_work == stored_fcw;
    assign stored_codes = state == START && stored && !open_loop && !band_override && !stored_miss && seek_channel;
    assign seek_early   = stored_codes && trim_ready;
    assign seek_allowed = seek_early || (state == PREPARE && stored_run && seek_channel) ||
                          (state == ACQUIRE && stored_run);
    assign seek_step    = 16'(tdc_gain << 2) + 16'(tdc_gain << 1);
    assign seek_hit     = seek_q && |tdc_q && !(&tdc_q) && vpa_q != vpa_last;
    assign seek_next    = seek_allowed && !seek_found && (seek_q ? !seek_hit : ((seek_early && seeded) || (state == ACQUIRE && align_soon)));

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)
            vpa_last <= '0;
        else
            vpa_last <= vpa_q;
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            seeded     <= 1'b0;
            seek_q     <= 1'b0;
            seek_found <= 1'b0;
        end else begin
            seeded     <= seek_early;
            seek_q     <= seek_next;
            seek_found <= seek_allowed && (seek_found || seek_hit);
        end
    end

    // GEARS AND GAINS
    // A gear decoded from the state takes effect at the next edge. GEAR is the gear in use.
    logic [1:0]  gear_sequence;
    logic [1:0]  gear_next;
    logic [1:0]  gear;
    logic [1:0]  track_gear;
    logic [1:0]  gear_named;             // gear field of MODE

    // A band-tracking step leaves a frequency error of a few FINE codes. The loop takes it in the
    // 4 MHz gear and then the 2 MHz gear, 16 cycles each, so that the phase hit stays inside the TDC.
    // The 4 MHz gear is taken from the cycle that decides the step, so that it is in use from the
    // integrator load on, as the wide gears opened by a runaway are.
    logic track_step;                    // this cycle decides a band-tracking step or a runaway

    assign track_gear    = track_step ? 2'd0 : !track_stepped ? 2'd2 :
                           (track_hold > 6'd32) ? 2'd0 : (track_hold > 6'd16) ? 2'd1 : 2'd2;
    assign gear_named    = (gear_set == 2'd3) ? 2'd2 : gear_set;
    assign gear_sequence = (state == GEARS) ? ((count < GEAR_2MHZ) ? 2'd1 : 2'd2) :
                           (state == LOCKED) ? track_gear :
                           (state == ACQUIRE && stored_run) ? gear_named : 2'd0;
    assign gear_next = gear_force ? gear_named : gear_sequence;

    // TWO-TERM GAINS
    // KP and KI are each the sum or difference of two powers of two, so the filter shifts and adds.
    // The gain and five times the gain are rounded to such a pair over two register stages, within
    // 10% in steps of at most 20%, and each gear takes shifts of one of them. KP is 5G/16, G/4 and
    // G/8 and KI is G/32, G/32 and G/128 in the 4, 2 and 1 MHz gears. Until the gain is measured
    // the 4 MHz gear takes G/4 and G/64 from the reset gain, because at slow that gain is 28% high
    // and the full gear then hunted across the TDC's range while the DTC was still uncalibrated. A
    // calibration channel keeps the full gear, whose K_REF the requested channel inherits.
    function automatic logic [9:0] pair(input logic [18:0] value);   // {high, up, low on, minus, drop}
        logic [4:0] high;
        logic [3:0] mantissa;
        high = '0;
        for (int i = 0; i < 19; i++)
            if (value[i])
                high = 5'(i);
        mantissa = 4'((23'(value) << 4) >> high);
        case (mantissa)
            4'd0:                pair = {high, 5'b0_0_0_00};     // 1
            4'd1, 4'd2:          pair = {high, 5'b0_1_0_11};     // 1 + 1/8
            4'd3, 4'd4, 4'd5:    pair = {high, 5'b0_1_0_10};     // 1 + 1/4
            4'd6, 4'd7, 4'd8,
            4'd9:                pair = {high, 5'b0_1_0_01};     // 1 + 1/2
            4'd10, 4'd11, 4'd12: pair = {high, 5'b1_1_1_10};     // 2 - 1/4
            4'd13, 4'd14:        pair = {high, 5'b1_1_1_11};     // 2 - 1/8
            default:             pair = {high, 5'b1_0_0_00};     // 2
        endcase
    endfunction

    // Filter code {high on, low on, minus, high, low}, terms 2^(high - 8) and 2^(low - 8)
    function automatic logic [10:0] pair_code(input logic [9:0] terms, input logic [4:0] shift);
        logic signed [6:0] high;
        logic signed [6:0] low;
        high = $signed({2'd0, terms[9:5]}) + $signed({6'd0, terms[4]}) - $signed({2'd0, shift});
        low  = $signed({2'd0, terms[9:5]}) - $signed({5'd0, terms[1:0]}) - $signed({2'd0, shift});
        pair_code = {high >= 0, terms[3] && low >= 0, terms[2], high[3:0], low[3:0]};
    endfunction

    logic        full_gear;              // the 4 MHz gear takes its full gains
    logic [18:0] five_gain;
    logic [9:0]  gain_pair;
    logic [9:0]  five_pair;
    logic [10:0] kp_code;
    logic [10:0] ki_code;

    assign full_gear = measured || calibration_channel || seek_early;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            gear      <= '0;
            five_gain <= '0;
            gain_pair <= '0;
            five_pair <= '0;
            kp_code   <= '0;
            ki_code   <= '0;
        end else begin
            gear      <= gear_next;
            five_gain <= 19'(gain) + 19'({gain, 2'd0});
            gain_pair <= pair(19'(gain));
            five_pair <= pair(five_gain);
            kp_code   <= (gear_next != 2'd0) ? pair_code(gain_pair, (gear_next == 2'd1) ? 5'd2 : 5'd3) :
                         full_gear ? pair_code(five_pair, 5'd4) : pair_code(gain_pair, 5'd2);
            ki_code   <= pair_code(gain_pair, (gear_next == 2'd2) ? 5'd7 : (gear_next == 2'd1 || full_gear) ? 5'd5 : 5'd6);
        end
    end

    // LOOP FILTER
    // The filter has the whole cycle from the input registers to its own, and the FINE and BAND pins
    // take its result at the next edge. At full scale the TDC only gives the sign of an error that
    // may be several times its range, so the filter takes PHE_FULL instead.
    logic signed [27:0] integrator;
    logic        [7:0]  filter_fine;
    logic        [7:0]  filter_ahead;
    logic               closed;
    logic               filter_update;
    logic               fine_updated;    // FILTER_FINE comes from the update at the last edge
    logic               track_up;        // FINE of the last update at the upper bank edge
    logic               track_down;      // and at the lower one
    logic               hold;
    logic [3:0]         full_run;
    logic [3:0]         full_limit;
    logic               continuous;      // the phase has been aligned and is followed cycle by cycle
    logic               slip_lead;
    logic               slip_lag;
    logic               full_lead;       // CKV leads past the TDC's range
    logic               full_lag;
    logic        [15:0] phe_full;
    logic               full_lagged;     // the last full-scale reading was a lag
    logic               pulling;         // the stored start's acquisition
    logic               boosted;
    logic               boost_spent;     // a stored start has braked once
    logic               brake;
    logic signed [15:0] brake_error;

    assign closed        = !parked && (state == ACQUIRE || state == MEASURE || state == GEARS ||
                                       state == LOCKED || state == GATE || state == PREPARE || state == START);
    assign filter_update = closed && phe_valid;
    assign track_up      = fine_updated && filter_fine >= FINE_HIGH_EDGE && band_q != 5'd31;
    assign track_down    = fine_updated && filter_fine <= FINE_LOW_EDGE && band_q != 5'd0;
    assign track_step    = state == LOCKED && track_hold == 6'd0 &&
                           (runaway || (!band_override && (track_up || track_down)));

    // FULL SCALE
    // A lead past the TDC's range moves the snapshot to the next CKV edge, which reads as a count one
    // high with the TDC at its lagging end, PHE near -0.88 period. From the accumulator load on the
    // phase is continuous, so that reading is taken as full scale too, except in a stored start's
    // pull-in, which has rules of its own. Read as -0.88 its proportional kick arrived a cycle late
    // and threw the loop through the range, and with a DTC gain far off the loop settled with most
    // readings at the lagging end. The 4 MHz gear of a band-tracking step takes 0.3 period for full
    // scale, so that its pull-in rate stays near 0.1 period a cycle as with the earlier gains, and a
    // step that leaves 3.5 MHz keeps its lock.
    assign continuous = (!stored_run && !parked && (state == ACQUIRE || state == GEARS)) || state == LOCKED;
    assign slip_lead  = continuous && count_error == 5'h1f && tdc_ones == 4'd8;
    assign slip_lag   = continuous && count_error == 5'h01 && tdc_ones == 4'd0;
    assign full_lead  = (full_scale && tdc_ones == 4'd0) || (phe_valid && slip_lead);
    assign full_lag   = (full_scale && tdc_ones == 4'd8) || (phe_valid && slip_lag);
    assign pulling    = stored_run && state == ACQUIRE;
    assign boosted    = pulling && !boost_spent && full_run < 4'd3;
    assign phe_full   = (gear == 2'd0 && state == LOCKED) ? PHE_FULL_WIDE : boosted ? PHE_FULL_WIDE :
                        pulling ? PHE_FULL_NEAR : PHE_FULL;

    // PULL-IN HOLD
    // Before lock the integrator holds for at most 6 cycles of a full-scale TDC in the 4 MHz gear and
    // 15 in the others. A longer hold can park the loop where the fixed pull-in error exactly offsets
    // a frequency error, with the TDC saturated, and the narrow gears meet only phase errors. A
    // shorter one winds the integrator up during a pull-in of half a period, and because FINE moves a
    // cycle after the reading, the phase then runs through the TDC's range and slips. In lock the
    // 4 MHz gear meets the frequency step of a band-tracking step or a runaway, which the integrator
    // takes up at once.
    assign full_limit = (gear != 2'd0) ? 4'd15 : (state == LOCKED) ? 4'd0 : 4'd6;
    assign hold       = full_run < full_limit;

    // STORED PULL-IN
    // FINE moves 1.15 to 1.4 cycles after a reading, so when a pull-in first reads inside the TDC's
    // range, the full-scale kicks still to come carry the phase about one more full-scale step,
    // which at 0.2 period ran through the range. A stored start therefore pulls in with 0.3 period
    // for the first three readings of a run and 0.15 after, and the first reading back inside takes
    // twice its error less 1.25 times the full-scale error, with the integrator held. Only the
    // first run after the start is boosted, so that an overshoot is never met with the boost again.
    logic signed [15:0] brake_full;

    assign brake       = pulling && full_run != 4'd0 && !(full_lead || full_lag);
    assign brake_full  = $signed(phe_full) + $signed(phe_full >> 2);
    assign brake_error = (phe <<< 1) - (full_lagged ? brake_full : -brake_full);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            full_run     <= '0;
            full_lagged  <= 1'b0;
            boost_spent  <= 1'b0;
            fine_updated <= 1'b0;
        end else begin
            fine_updated <= filter_update;
            if (filter_update) begin
                full_run <= !(full_lead || full_lag) ? 4'd0 : (full_run == 4'd15) ? full_run : full_run + 4'd1;
                if (full_lead || full_lag)
                    full_lagged <= full_lag;
            end
            if (!stored_run)
                boost_spent <= 1'b0;
            else if (filter_update && brake)
                boost_spent <= 1'b1;
        end
    end

    funsync_filter filter (
        .ckr           (ckr),
        .rst_n         (rst_n),
        .update        (filter_update),
        .hold          (hold || brake),
        .phe           (phe),
        .full_low      (full_lead),
        .full_high     (full_lag || brake),       // a brake reading enters as a full-scale error of its own
        .phe_full      (brake ? brake_error : phe_full),
        .kp            (kp_code),
        .ki            (ki_code),
        .fine_preset   (FINE_MIDDLE),
        .compensate    (1'b1),
        .load          (load_q),
        .load_value    (load_value_q),
        .integrator    (integrator),
        .fine          (filter_fine),
        .fine_ahead    (filter_ahead)
    );

    // RUNAWAY
    // The TDC at the same end in two updates in a row, in a lock held for 512 cycles, opens the wide
    // gears as a band step does. It catches a frequency step that tracking did not make, such as
    // the loop crossing a backward step of the fine bank, before the loss detector's six readings.
    assign runaway = filter_update && lock && count == 9'd511 && tdc_ones == tdc_last &&
                     (tdc_ones == 4'd0 || tdc_ones == 4'd8);

    // CALIBRATION
    logic        lms_enable;
    logic [3:0]  lms_shift;
    logic        cal_ready;
    logic [15:0] k_ref;
    logic        settled;

    // An integer channel calibrates only while its gain measurement steps FCW by a quarter, so that
    // the uncalibrated DTC does not saturate the TDC during the measurement.
    logic measure_lms;
    logic measure_quiet;
    logic lms_centred;

    assign measure_lms = state == MEASURE && measure_step == 3'd1 && long_step && count < 9'd210 && !averaging;
    // The calibration channel goes on calibrating through its gain measurement while the loop is quiet
    assign measure_quiet = state == MEASURE && calibration_channel && quiet >= 5'd8;
    assign lms_enable  = phe_valid && !cal_freeze && !integer_n &&
                         ((busy_fraction(fcw_work[15:0]) &&
                           (state == ACQUIRE || state == GEARS || state == LOCKED || measure_lms || measure_quiet)) ||
                          (trackable(fcw_work[15:0]) && state == LOCKED));

    // CALIBRATION CHANNEL STEPS
    // The calibration channel hands K_REF to a channel that calibrates little or no further, so its
    // step narrows only on evidence. Its updates are judged in blocks that end after 16 updates or
    // 16 cycles in the update window, from the 40th cycle of the first acquisition, at once in a
    // later one, and in the gain measurement, each only while the loop is quiet. While the loop
    // still pulls in, readings at one end of the TDC lie on one side of the mean in both fraction
    // windows, so the updates alternate and their block would count as balanced with K_REF still
    // far off. A quiet loop makes few updates, so a block that ends on the window count is short of
    // them. A block with at most 4 more updates one way than the other is balanced and takes the
    // next finer step, and one with 10 or more is lopsided and takes the coarser one. K_REF is
    // handed over after a balanced block on the finest step.
    logic              stepped;
    logic              stepped_up;
    logic              lms_attempt;    // the calibration's fraction window is open to an update
    logic              judging;
    logic [3:0]        block_updates;
    logic [4:0]        block_attempts;
    logic signed [5:0] block_net;      // updates up less updates down
    logic signed [5:0] net_next;
    logic              block_end;
    logic              balanced;
    logic              lopsided;
    logic [1:0]        refine;         // steps of K_DTC/64, /256 and /512
    logic              channel_settled;  // K_REF may be handed over
    logic              balanced_run;   // the last block was balanced on the finest step
    logic [3:0]        cal_shift;

    assign judging     = calibration_channel && lms_attempt && quiet >= 5'd8 &&
                         ((state == ACQUIRE && (count >= 9'd40 || measured)) || measure_quiet);
    assign net_next    = block_net + (!stepped ? 6'sd0 : stepped_up ? 6'sd1 : -6'sd1);
    assign block_end   = block_attempts == 5'd15 || (stepped && block_updates == 4'd15);
    assign balanced    = net_next <= 6'sd4 && net_next >= -6'sd4;
    assign lopsided    = net_next >= 6'sd10 || net_next <= -6'sd10;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            block_updates  <= '0;
            block_attempts <= '0;
            block_net      <= '0;
            refine         <= '0;
            channel_settled <= 1'b0;
            balanced_run   <= 1'b0;
        end else if (cal_apply) begin
            block_updates  <= '0;
            block_attempts <= '0;
            block_net      <= '0;
            refine         <= '0;
            channel_settled <= 1'b0;
            balanced_run   <= 1'b0;
        end else if (judging) begin
            if (block_end) begin
                block_updates  <= '0;
                block_attempts <= '0;
                block_net      <= '0;
                // A channel that calibrates no further after the hop takes K_REF after a second block
                balanced_run   <= (balanced && refine == 2'd2) ? 1'b1 : 1'b0;
                channel_settled <= balanced && refine == 2'd2 && (balanced_run || trackable(fcw_target[15:0]));
                if (balanced && refine != 2'd2)
                    refine <= refine + 2'd1;
                else if (lopsided && refine != 2'd0)
                    refine <= refine - 2'd1;
            end else begin
                block_updates  <= block_updates + {3'd0, stepped};
                block_attempts <= block_attempts + 5'd1;
                block_net      <= net_next;
            end
        end
    end

    assign lms_centred = state == GEARS || state == LOCKED;
    assign cal_shift   = (refine == 2'd0) ? 4'd6 : (refine == 2'd1) ? 4'd8 : 4'd9;

    assign lms_shift   = (state == ACQUIRE) ? (calibration_channel ? cal_shift :
                                                                   measured ? 4'd10 : 4'd7) :
                         (state == GEARS)   ? ((gear_sequence == 2'd1) ? 4'd8 : 4'd9) :
                         (state == MEASURE) ? (calibration_channel ? 4'd9 :
                                               (count < 9'd80) ? 4'd6 : (count < 9'd160) ? 4'd8 : 4'd9) : 4'd11;

    // A slipped reading enters the calibration at the TDC's other end, as the filter takes it.
    logic signed [15:0] phe_calibration;

    assign phe_calibration = slip_lead ? -(phe + 16'sd1024) : slip_lag ? -(phe - 16'sd1024) : phe;

    funsync_calibration calibration (
        .ckr          (ckr),
        .rst_n        (rst_n),
        .k_ref_preset (k_ref_stored ? stored_k_ref : cfg_k_ref),
        .tdc_stage    (cfg_tdc_stage),
        .fcw          (fcw_work),
        .fcw_next     (fcw_next),
        .prepare      (cal_prepare),
        .apply        (cal_apply),
        .seed         (cal_seed || seek_early),
        .k_dtc_seed   (stored_k_dtc),
        .tdc_gain_seed (stored_tdc_gain),
        .enable       (lms_enable),
        .hold_centred (lms_centred),
        .fast_mean    (calibration_channel),
        .step_shift   (lms_shift),
        .sample       (phe_valid),
        .phe          (phe_calibration),
        .tdc_ones     (tdc_ones),
        .fraction     (fraction),
        .restart      (cal_apply),
        .ready        (cal_ready),
        .k_dtc        (k_dtc),
        .tdc_gain     (tdc_gain),
        .tdc_gain_next (tdc_gain_next),
        .k_ref        (k_ref),
        .settled      (settled),
        .attempted    (lms_attempt),
        .stepped      (stepped),
        .stepped_up   (stepped_up),
        .fail         (cal_fail)
    );

    // BAND SEARCH
    logic       search_done;
    logic [4:0] search_band;
    logic [4:0] search_ahead;
    logic [8:0] search_edges;
    logic       search_above;
    logic       search_up;
    logic       search_down;

    funsync_search search (
        .ckr        (ckr),
        .rst_n      (rst_n),
        .start      (search_start),
        .vpa        (vpa_q),
        .fcw        (fcw_target),
        .trim       (trim_q),
        .trim_settled (trim_wait == 8'd0),
        .trim_up    (search_up),
        .trim_down  (search_down),
        .done       (search_done),
        .band       (search_band),
        .band_ahead (search_ahead),
        .band_edges (search_edges),
        .above      (search_above)
    );

    // LOCK DETECTOR
    logic lock_arm;
    logic lock_allowed;
    logic lock_loss;

    // The detector counts from the 1 MHz gear of GEARS on, and LOCK rises only in LOCKED, so its 64
    // good readings can be the last ones of the gear.
    assign lock_arm     = (state == LOCKED || (state == GEARS && gear == 2'd2)) && fcw_work == fcw_target;
    // A frozen calibration counts as settled only once K_REF has settled since reset, so a busy channel
    // never locks on the uncalibrated reset value. A stored start takes its stored K_REF as settled.
    assign lock_allowed = state == LOCKED && !cal_fail &&
                          (!busy_fraction(fcw_target[15:0]) || integer_n || settled || stored_run ||
                           (cal_freeze && calibration_done));

    funsync_lock detector (
        .ckr         (ckr),
        .rst_n       (rst_n),
        .arm         (lock_arm),
        .sample      (phe_valid),
        .allowed     (lock_allowed),
        .count_error (count_error),
        .tdc         (tdc_q),
        .lock        (lock),
        .loss        (lock_loss)
    );

    // HOP ARITHMETIC
    // Integrator change for an FCW change: -dFCW * gain, 0.12 times 8.4 taken to 16.12. The dropped
    // bits move the preload by less than 0.2 FINE code. The FCW change and the product are
    // registered, since GATE and PREPARE read them only after their operands have held for three
    // edges.
    logic signed [17:0] fcw_change;
    logic signed [30:0] hop_product;
    logic signed [27:0] hop_delta;
    logic signed [27:0] hop_landing;
    logic               hop_in_reach;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            fcw_change  <= '0;
            hop_product <= '0;
        end else begin
            fcw_change  <= $signed({1'b0, fcw_target[20:4]}) - $signed({1'b0, fcw_work[20:4]});
            hop_product <= fcw_change * $signed({1'b0, gain[15:4]});
        end
    end

    assign hop_delta    = -28'(hop_product >>> 4);
    assign hop_landing  = integrator + hop_delta;
    assign hop_in_reach = hop_landing <= TRACK_EDGE && hop_landing >= -TRACK_EDGE;

    // BAND STEP ESTIMATE
    // From the search counts (edges in 16 cycles times the gain), or 3% of the channel without them.
    // Its operands settle long before a measurement step reads it, so the estimate is formed over
    // four registers: copies of the operands, the product, the default, then the estimate. The
    // copies load only in MEASURE, where the estimate is read, so that synthesis keeps them apart
    // from the other copies of the gain and FCW. The default takes FCW in 5.8 and the gain in 8.4,
    // which moves it by less than 0.1 FINE code.
    logic [15:0] estimate_gain;
    logic [12:0] estimate_fcw;            // 5.8
    logic [8:0]  estimate_edges;
    logic [24:0] estimate_counts;
    logic [24:0] estimate_product;          // channel times gain, 2^-12
    logic [27:0] estimate_default;          // 3.1% of the channel in FINE codes
    logic signed [27:0] band_estimate;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            estimate_gain    <= '0;
            estimate_fcw     <= '0;
            estimate_edges   <= '0;
            estimate_counts  <= '0;
            estimate_product <= '0;
            estimate_default <= '0;
            band_estimate    <= '0;
        end else begin
            if (state == MEASURE) begin
                estimate_gain  <= gain;
                estimate_fcw   <= fcw_work[20:8];
                estimate_edges <= band_edges;
            end
            estimate_counts  <= estimate_edges * estimate_gain;
            estimate_product <= estimate_fcw * estimate_gain[15:4];
            estimate_default <= 28'(estimate_product >> 5);
            band_estimate    <= (estimate_edges != 9'd0) ? $signed({3'd0, estimate_counts}) : $signed(estimate_default);
        end
    end

    // MEASUREMENT AVERAGE
    logic signed [31:0] average_total;
    logic signed [27:0] average;
    logic signed [27:0] gain_difference;
    logic signed [27:0] quarter_change;       // integrator change for a quarter of FCW
    logic signed [7:0]  override_offset;
    logic signed [27:0] override_value;
    logic signed [27:0] prepared_value;
    logic        [27:0] gain_magnitude;
    logic        [15:0] gain_measured;
    logic        [15:0] gain_low;
    logic        [15:0] gain_high;
    logic               average_end;
    logic               settle_ok;
    logic               needs_average;
    logic        [8:0]  settle_cycles;

    assign average_total   = average_sum + 32'(integrator);
    assign average         = 28'(average_sum >>> 3);
    assign gain_difference = average - base_value;
    assign gain_magnitude  = (gain_difference < 0) ? 28'(-gain_difference) : gain_difference;
    assign gain_low        = cfg_dco_gain >> 1;
    assign gain_high       = (cfg_dco_gain[15] == 1'b1) ? 16'hffff : {cfg_dco_gain[14:0], 1'b0};
    assign gain_measured   = (gain_magnitude[27:18] != '0) ? 16'hffff : 16'(gain_magnitude >> 2);
    assign settle_cycles   = (measure_step == 3'd1 && long_step) ? 9'd60 : SETTLE;
    assign settle_ok       = !averaging && count >= settle_cycles &&
                             ((long_step && measure_step == 3'd1) ? (quiet == 5'd16 || count >= 9'd226) :
                                                                    (quiet >= 5'd8 || count >= settle_cycles + SETTLE_LIMIT));
    assign needs_average   = measure_step != 3'd4 && measure_step != 3'd6;
    assign average_end     = (averaging && average_count == 4'd7) || (settle_ok && !needs_average);
    assign quarter_change  = $signed({10'd0, gain, 2'd0});
    assign override_offset = $signed(cfg_fine_set - 8'd128);
    assign override_value  = {{8{override_offset[7]}}, override_offset, 12'd0};
    assign prepared_value  = !parked ? integrator + preload_delta : stored_run ? stored_value :
                             band_override ? override_value : 28'sd0;

    // ACQUISITION LENGTH
    // Once measured, the calibration channel stays only until K_REF has settled. Its acquisition and
    // gain measurement also serve the requested channel, which the hop reaches inside FINE.
    assign acquire_cycles = (measured && calibration_channel) ? 9'd0 :
                            (calibration_channel && refine != 2'd0) ? ACQUIRE_SLEWED :
                            (busy_fraction(fcw_work[15:0]) && !calibrated_before && !stored_run) ? ACQUIRE_CAL :
                            ACQUIRE_PLAIN;
    assign hop_now        = state == MEASURE && calibration_channel && measure_step == 3'd6 && average_end &&
                            (channel_settled || cal_freeze);

    // CONTROL
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            state               <= START;
            count               <= '0;
            measure_step        <= '0;
            fcw_request         <= FCW_RESET;
            fcw_work            <= FCW_RESET;
            fcw_next            <= FCW_RESET;
            parked              <= 1'b1;
            calibration_channel <= 1'b0;
            measured            <= 1'b0;
            ever_locked         <= 1'b0;
            calibration_done    <= 1'b0;
            calibrated_before   <= 1'b0;
            out_en_q            <= 1'b0;
            lock_lost_q         <= 1'b0;
            band_q              <= BAND_RESET;
            band_pending        <= 1'b0;
            band_target         <= '0;
            band_edges          <= '0;
            gain                <= DCO_GAIN_RESET;
            search_start        <= 1'b0;
            cal_prepare         <= 1'b0;
            cal_apply           <= 1'b0;
            cal_seed            <= 1'b0;
            load_q              <= 1'b0;
            load_value_q        <= '0;
            align_soon          <= 1'b0;
            align_q             <= 1'b0;
            preload_delta       <= '0;
            base_value          <= '0;
            average_sum         <= '0;
            averaging           <= 1'b0;
            average_count       <= '0;
            step_up             <= '0;
            step_down           <= '0;
            up_valid            <= 1'b0;
            down_valid          <= 1'b0;
            step_raised         <= 1'b0;
            long_step           <= 1'b0;
            track_hold          <= '0;
            track_stepped       <= 1'b0;
            tdc_last            <= 4'd4;
            track_count         <= '0;
            cfg_mode            <= MODE_RESET;
            mode_next           <= MODE_RESET;
            mode_wait           <= 1'b0;
            mode_count          <= 1'b0;
            stored_run          <= 1'b0;
            k_ref_stored        <= 1'b0;
            stored_miss         <= 1'b0;
            stored_cycles       <= '0;
            lock_last           <= 1'b0;
            trim_q              <= TRIM_RESET;
            trim_wait           <= '0;
        end else begin
            search_start <= 1'b0;
            cal_prepare  <= 1'b0;
            cal_apply    <= 1'b0;
            cal_seed     <= 1'b0;
            load_q       <= 1'b0;
            align_soon   <= 1'b0;
            align_q      <= align_soon && !stored_run;
            band_pending <= 1'b0;
            count        <= (count == 9'd511) ? count : count + 9'd1;

            if (band_pending)
                band_q <= band_target;

            // Bias trim
            // The bias wait is reused after every TRIM change, since a step moves the starving
            // current by less than the start from zero that the wait was measured on.
            if (trim_wait != 8'd0)
                trim_wait <= trim_wait - 8'd1;
            if (state == SEARCH && (search_up || search_down)) begin
                trim_q    <= search_up ? trim_q + 3'd1 : trim_q - 3'd1;
                trim_wait <= cfg_bias_wait;
            end

            // Status flags
            if (lock_loss)
                lock_lost_q <= 1'b1;
            else if (clear_event)
                lock_lost_q <= 1'b0;

            if (lock && lock_arm && !cal_fail) begin
                out_en_q    <= 1'b1;
                ever_locked <= 1'b1;
            end

            // Stored start
            // On its own channel the loop closes at the search's alignment, on the stored integrator,
            // so that the stored FINE's fraction and the preset error do not run open for the
            // cycles that START and PREPARE still take.
            if (seek_early)
                gain <= stored_gain;
            if (seek_hit && parked && (seek_early || state == PREPARE)) begin
                parked       <= 1'b0;
                load_q       <= 1'b1;
                load_value_q <= stored_value;
            end

            lock_last <= lock;
            if (stored_run)
                stored_cycles <= stored_cycles + 9'd1;
            if (lock && !lock_last && stored_run) begin
                stored_run <= 1'b0;
                if (!cal_freeze && busy_fraction(fcw_work[15:0]))
                    calibration_done <= 1'b1;
            end
            if (clear_event)
                stored_miss <= 1'b0;
            if (mode_change || open_loop || load_moves || gap_event)
                stored_run <= 1'b0;

            // A load that keeps the channel in use only takes the word, with no gate and no relock
            if (load_event && !load_moves)
                fcw_request <= cfg_fcw;

            if (state == PREPARE || state == MEASURE)
                preload_delta <= hop_delta;

            if (!cal_freeze && busy_fraction(fcw_work[15:0]) &&
                ((settled && state == LOCKED) ||
                 (channel_settled && ((state == ACQUIRE && calibration_channel && measured) || hop_now))))
                calibration_done <= 1'b1;

            if (mode_event) begin
                mode_next <= mode_synced;
                cfg_mode  <= (cfg_mode & MODE_MOVES) | (mode_synced & ~MODE_MOVES);
            end else if (mode_apply) begin
                cfg_mode <= mode_next;
            end

            // Mode changes, open loop, channel loads, reference gaps and the sequence
            if (mode_change) begin
                mode_wait  <= 1'b1;
                mode_count <= 1'b0;
                out_en_q   <= 1'b0;
                if (state != START) begin
                    state <= GATE;
                    count <= '0;
                end
                if (load_event)
                    fcw_request <= cfg_fcw;
            end else if (mode_wait) begin
                mode_count <= 1'b1;
                if (load_event)
                    fcw_request <= cfg_fcw;
                if (mode_apply) begin
                    mode_wait <= 1'b0;
                    if (mode_restart) begin
                        state    <= START;
                        parked   <= 1'b1;
                        measured <= 1'b0;
                    end
                end
            end else if (open_loop && state != START) begin
                state    <= START;
                parked   <= 1'b1;
                measured <= 1'b0;
                out_en_q <= 1'b0;
                if (load_event)
                    fcw_request <= cfg_fcw;
            end else if (load_moves && state != START) begin
                fcw_request <= cfg_fcw;
                out_en_q    <= 1'b0;
                if (state == SEARCH || parked) begin
                    state        <= SEARCH;
                    search_start <= 1'b1;
                    measured     <= 1'b0;
                end else begin
                    state <= GATE;
                    count <= '0;
                end
            end else if (load_moves) begin
                fcw_request <= cfg_fcw;
            end else if (gap_event && state != START &&
                         (!ever_locked || state == SEARCH || state == ACQUIRE || state == MEASURE || parked)) begin
                state        <= SEARCH;
                search_start <= 1'b1;
                parked       <= 1'b1;
                measured     <= 1'b0;
                out_en_q     <= 1'b0;
            end else if (stored_fallback) begin
                state        <= SEARCH;
                search_start <= 1'b1;
                parked       <= 1'b1;
                measured     <= 1'b0;
                out_en_q     <= 1'b0;
                stored_run   <= 1'b0;
                k_ref_stored <= 1'b0;
                stored_miss  <= 1'b1;
                if (trim_q != TRIM_RESET) begin
                    trim_q    <= TRIM_RESET;
                    trim_wait <= cfg_bias_wait;
                end
            end else if (vpa_jump) begin
                state <= LOCKED;
                count <= '0;
            end else if (gap_event && (state == GEARS || state == LOCKED)) begin
                // The monitor's flag arrives two cycles after the reference returns. It realigns once
                // more, in case the first returning count fell inside FCW +- 2 by chance.
                align_q <= 1'b1;
                state   <= LOCKED;
                count   <= '0;
            end else begin
                case (state)
                    START: begin
                        // Open loop forces the output on a cycle after its codes are in place
                        if (!config_ready) begin
                            fcw_request <= cfg_fcw;
                            cfg_mode    <= mode_synced;
                            mode_next   <= mode_synced;
                        end else if (open_loop) begin
                            out_en_q <= open_out;
                            parked   <= 1'b1;
                        end else begin
                            if (stored && !band_override && !stored_miss) begin
                                // STORED_TRIM first, and nothing else until the bias has settled on it
                                if (trim_q != stored_trim) begin
                                    trim_q    <= stored_trim;
                                    trim_wait <= cfg_bias_wait;
                                end else if (trim_wait == 8'd0) begin
                                    band_q              <= stored_band;
                                    gain                <= stored_gain;
                                    step_up             <= 28'($signed(stored_step_up)) <<< 5;
                                    step_down           <= 28'($signed(stored_step_down)) <<< 5;
                                    fcw_next            <= fcw_target;
                                    calibration_channel <= 1'b0;
                                    measured            <= 1'b1;
                                    stored_run          <= 1'b1;
                                    k_ref_stored        <= 1'b1;
                                    stored_cycles       <= '0;
                                    state               <= PREPARE;
                                    // Restarting on the stored channel skips the K_DTC divide
                                    if (stored_exact && fcw_target == stored_fcw)
                                        cal_seed <= 1'b1;
                                    else
                                        cal_prepare <= 1'b1;
                                end
                            end else if (band_override) begin
                                parked              <= 1'b1;
                                band_q              <= cfg_band_set;
                                fcw_next            <= near_integer(fcw_target[15:0]) ?
                                                       (fcw_target[20:16] < 5'd14 ? fcw_target + QUARTER : fcw_target - QUARTER) :
                                                       fcw_target;
                                calibration_channel <= near_integer(fcw_target[15:0]);
                                state               <= PREPARE;
                                cal_prepare         <= 1'b1;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                                parked       <= 1'b1;
                            end
                        end
                    end

                    SEARCH: begin
                        parked <= 1'b1;
                        if (search_done) begin
                            band_q      <= search_band;
                            band_edges  <= search_edges;
                            state       <= PREPARE;
                            cal_prepare <= 1'b1;
                            if (near_integer(fcw_target[15:0]) && !calibration_done) begin
                                calibration_channel <= 1'b1;
                                fcw_next            <= search_above ? fcw_target + QUARTER : fcw_target - QUARTER;
                            end else begin
                                calibration_channel <= 1'b0;
                                fcw_next            <= fcw_target;
                            end
                        end
                    end

                    PREPARE: begin
                        if (cal_ready && !cal_prepare) begin
                            cal_apply         <= 1'b1;
                            calibrated_before <= calibration_done;
                            fcw_work          <= fcw_next;
                            load_q       <= parked || !stored_run;
                            load_value_q <= prepared_value;
                            align_soon   <= 1'b1;
                            state        <= ACQUIRE;
                            count        <= '0;
                        end
                    end

                    ACQUIRE: begin
                        if (align_soon)
                            parked <= 1'b0;
                        if (count >= acquire_cycles && (quiet == 5'd16 || count == 9'd511)) begin
                            if (!measured) begin
                                state        <= MEASURE;
                                measure_step <= '0;
                                count        <= '0;
                                average_sum  <= '0;
                                averaging    <= 1'b0;
                            end else if (stored_run) begin
                                state         <= LOCKED;
                                count         <= '0;
                                track_hold    <= TRACK_HOLD;
                                track_stepped <= 1'b0;
                            end else if (calibration_channel) begin
                                if (channel_settled || cal_freeze) begin
                                    calibration_channel <= 1'b0;
                                    fcw_next            <= fcw_target;
                                    state               <= PREPARE;
                                    cal_prepare         <= 1'b1;
                                end
                            end else begin
                                state <= GEARS;
                                count <= '0;
                            end
                        end
                    end

                    MEASURE: begin
                        // K_REF holds still in the measurement, so K_DTC for the requested channel is
                        // computed during the last step.
                        if (calibration_channel && measure_step == 3'd6 && count == 9'd0) begin
                            fcw_next    <= fcw_target;
                            cal_prepare <= 1'b1;
                        end

                        // Each step settles until the loop has been quiet for 8 cycles, then averages 8.
                        // The first sample is the settling cycle's own, so the sum is a register when
                        // the step ends.
                        if (settle_ok && needs_average) begin
                            averaging     <= 1'b1;
                            average_count <= '0;
                            average_sum   <= 32'(integrator);
                        end else if (averaging) begin
                            average_sum   <= average_total;
                            average_count <= average_count + 4'd1;
                        end
                        if (average_end) begin
                            averaging   <= 1'b0;
                            count       <= '0;
                            average_sum <= '0;
                            case (measure_step)
                                // Step the FCW a quarter toward mid FINE
                                3'd0: begin
                                    base_value   <= average;
                                    step_raised  <= average >= 0;
                                    long_step    <= !busy_fraction(fcw_work[15:0]) && !calibration_done && !cal_freeze && !integer_n;
                                    fcw_work     <= (average >= 0) ? fcw_work + QUARTER : fcw_work - QUARTER;
                                    load_q       <= 1'b1;
                                    align_soon   <= 1'b1;
                                    load_value_q <= (average >= 0) ? average - quarter_change : average + quarter_change;
                                    measure_step <= 3'd1;
                                end
                                // DCO gain from the settled change, then back to the channel
                                3'd1: begin
                                    if (gain_measured < gain_low)
                                        gain <= gain_low;
                                    else if (gain_measured > gain_high)
                                        gain <= gain_high;
                                    else
                                        gain <= gain_measured;
                                    fcw_work     <= step_raised ? fcw_work - QUARTER : fcw_work + QUARTER;
                                    load_q       <= 1'b1;
                                    align_soon   <= 1'b1;
                                    load_value_q <= base_value;
                                    measure_step <= 3'd2;
                                end
                                // Upper neighbour
                                3'd2: begin
                                    base_value   <= average;
                                    up_valid     <= 1'b0;
                                    down_valid   <= 1'b0;
                                    measure_step <= 3'd4;
                                    if (band_q != 5'd31 && average - band_estimate >= -FINE_REACH) begin
                                        band_pending <= 1'b1;
                                        band_target  <= band_q + 5'd1;
                                        load_q       <= 1'b1;
                                        align_soon   <= 1'b1;
                                        load_value_q <= average - band_estimate;
                                        measure_step <= 3'd3;
                                    end
                                end
                                3'd3: begin
                                    step_up      <= gain_difference;
                                    up_valid     <= 1'b1;
                                    band_pending <= 1'b1;
                                    band_target  <= band_q - 5'd1;
                                    load_q       <= 1'b1;
                                    align_soon   <= 1'b1;
                                    load_value_q <= base_value;
                                    measure_step <= 3'd4;
                                end
                                // Lower neighbour
                                3'd4: begin
                                    measure_step <= 3'd6;
                                    if (band_q != 5'd0 && base_value + band_estimate <= FINE_REACH) begin
                                        band_pending <= 1'b1;
                                        band_target  <= band_q - 5'd1;
                                        load_q       <= 1'b1;
                                        align_soon   <= 1'b1;
                                        load_value_q <= base_value + band_estimate;
                                        measure_step <= 3'd5;
                                    end
                                end
                                3'd5: begin
                                    step_down    <= gain_difference;
                                    down_valid   <= 1'b1;
                                    band_pending <= 1'b1;
                                    band_target  <= band_q + 5'd1;
                                    load_q       <= 1'b1;
                                    align_soon   <= 1'b1;
                                    load_value_q <= base_value;
                                    measure_step <= 3'd6;
                                end
                                default: begin
                                    if (!up_valid)
                                        step_up <= down_valid ? -step_down : -band_estimate;
                                    if (!down_valid)
                                        step_down <= up_valid ? -step_up : band_estimate;
                                    measured <= 1'b1;
                                    count    <= '0;
                                    if (hop_now) begin
                                        calibration_channel <= 1'b0;
                                        state               <= PREPARE;
                                    end else begin
                                        state <= calibration_channel ? ACQUIRE : GEARS;
                                    end
                                end
                            endcase
                        end
                    end

                    GEARS: begin
                        if (count == GEAR_2MHZ + GEAR_1MHZ - 9'd1) begin
                            state         <= LOCKED;
                            count         <= '0;
                            track_hold    <= TRACK_HOLD;
                            track_stepped <= 1'b0;
                        end
                    end

                    LOCKED: begin
                        // Band tracking
                        if (filter_update)
                            tdc_last <= tdc_ones;

                        if (track_hold != 6'd0) begin
                            track_hold <= track_hold - 6'd1;
                        end else if (runaway) begin
                            track_hold    <= TRACK_WIDE;
                            track_stepped <= 1'b1;
                        end else if (!band_override) begin
                            if (track_up) begin
                                band_pending  <= 1'b1;
                                band_target   <= band_q + 5'd1;
                                load_q        <= 1'b1;
                                load_value_q  <= integrator + step_up;
                                track_hold    <= TRACK_WIDE;
                                track_stepped <= 1'b1;
                                track_count   <= track_count + 16'd1;
                            end else if (track_down) begin
                                band_pending  <= 1'b1;
                                band_target   <= band_q - 5'd1;
                                load_q        <= 1'b1;
                                load_value_q  <= integrator + step_down;
                                track_hold    <= TRACK_WIDE;
                                track_stepped <= 1'b1;
                                track_count   <= track_count + 16'd1;
                            end
                        end
                    end

                    GATE: begin
                        // OUT_EN has fallen through the gate before any code moves. A mode change
                        // applies at the second edge, and the hop product follows it two edges later.
                        if (count >= 9'd4) begin
                            if (measured && hop_in_reach && !(near_integer(fcw_target[15:0]) && !calibration_done)) begin
                                fcw_next            <= fcw_target;
                                calibration_channel <= 1'b0;
                                state               <= PREPARE;
                                cal_prepare         <= 1'b1;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                                parked       <= 1'b1;
                                measured     <= 1'b0;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // STORED CALIBRATION
    // Each lock leaves its band, integrator, K_REF, gain, band steps and TRIM here for a later stored
    // start, and the converter may write them. These registers and their write toggles are reset
    // only by POR_N, so a write while RST_N is low is taken in the four CKR edges that START waits.
    // A written value has stood for two CKR cycles by the time its toggle has passed three flops,
    // so it is taken straight from the register block.
    logic       stored_capture;
    logic       stored_margin;
    logic [6:0] stored_synced;
    logic [6:0] stored_delayed;
    logic [6:0] stored_last;
    logic [6:0] stored_write;

    // Band step in signed 9.7, held at the ends of its range
    function automatic logic [15:0] step_word(input logic signed [27:0] step);
        logic signed [22:0] shifted;
        shifted   = 23'(step >>> 5);
        step_word = (shifted > 23'sd32767) ? 16'h7fff : (shifted < -23'sd32768) ? 16'h8000 : 16'(shifted);
    endfunction

    funsync_sync #(.WIDTH(7), .RESET(7'd0)) stored_sync (
        .clk (ckr), .rst_n (por_n), .d (stored_toggles), .q (stored_synced));

    assign stored_write = stored_delayed ^ stored_last;

    assign stored_capture  = lock && !lock_last && !cal_fail;
    assign stored_value    = 28'($signed({1'b0, stored_integral}) - 17'sd32768) <<< 4;
    // The margin is judged on the integrator, because FINE carries the 4 MHz gear's proportional
    // swing in the pull-in and reached the bank's ends on channels well inside its reach.
    assign stored_margin   = fine_updated && (integrator >= TRACK_EDGE || integrator <= -TRACK_EDGE);
    assign stored_fallback = stored_run && !lock && (stored_cycles == STORED_LIMIT || stored_margin);

    always_ff @(posedge ckr or negedge por_n) begin
        if (!por_n) begin
            stored_delayed  <= '0;
            stored_last     <= '0;
            stored_band     <= BAND_RESET;
            stored_integral <= INTEGRAL_RESET;
            stored_k_ref    <= K_REF_RESET;
            stored_gain     <= DCO_GAIN_RESET;
            stored_step_up  <= STEP_UP_RESET;
            stored_step_down <= STEP_DOWN_RESET;
            stored_trim     <= TRIM_RESET;
            stored_k_dtc    <= K_DTC_RESET;
            stored_tdc_gain <= TDC_GAIN_RESET;
            stored_fcw      <= FCW_RESET;
            stored_exact    <= 1'b1;
        end else begin
            stored_delayed <= stored_synced;
            stored_last    <= stored_delayed;

            if (stored_write[0])
                stored_band <= stored_band_set;
            else if (stored_capture)
                stored_band <= band_q;
            if (stored_write[1])
                stored_integral <= stored_integral_set;
            else if (stored_capture)
                stored_integral <= 16'(integrator >>> 4) + FINE_MIDDLE;
            if (stored_write[2]) begin
                stored_k_ref <= stored_k_ref_set;
                stored_exact <= 1'b0;
            end else if (stored_capture) begin
                stored_k_ref <= k_ref;
                stored_exact <= 1'b1;
            end
            if (stored_capture) begin
                stored_k_dtc    <= k_dtc;
                stored_tdc_gain <= tdc_gain;
                stored_fcw      <= fcw_work;
            end
            if (stored_write[3])
                stored_gain <= stored_gain_set;
            else if (stored_capture)
                stored_gain <= gain;
            if (stored_write[4])
                stored_step_up <= stored_step_up_set;
            else if (stored_capture)
                stored_step_up <= step_word(step_up);
            if (stored_write[5])
                stored_step_down <= stored_step_down_set;
            else if (stored_capture)
                stored_step_down <= step_word(step_down);
            if (stored_write[6])
                stored_trim <= stored_trim_set;
            else if (stored_capture)
                stored_trim <= trim_q;
        end
    end

    // Published as the status is, but kept through RST_N
    always_ff @(posedge ckr or negedge por_n) begin
        if (!por_n) begin
            stored_band_published     <= BAND_RESET;
            stored_integral_published <= INTEGRAL_RESET;
            stored_k_ref_published    <= K_REF_RESET;
            stored_gain_published     <= DCO_GAIN_RESET;
            stored_step_up_published   <= STEP_UP_RESET;
            stored_step_down_published <= STEP_DOWN_RESET;
            stored_trim_published      <= TRIM_RESET;
        end else if (cfg_toggles[3]) begin
            stored_band_published     <= stored_band;
            stored_integral_published <= stored_integral;
            stored_k_ref_published    <= stored_k_ref;
            stored_gain_published     <= stored_gain;
            stored_step_up_published   <= stored_step_up;
            stored_step_down_published <= stored_step_down;
            stored_trim_published      <= stored_trim;
        end
    end

    // STATUS
    // Published values hold still while SCS_N is low, so a read never catches a word mid-change.
    logic [15:0] status_ckr;

    logic [15:0] status_held;

    assign status_ckr  = {2'd0, stored_miss, band, state, 1'b0, cal_fail, 1'b0, lock_lost_q, lock};
    assign status_word = status_held | {11'd0, fcw_refused, 1'b0, ref_lost, 2'd0};

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            status_held     <= '0;
            k_ref_published <= '0;
            track_published <= '0;
            gain_published  <= '0;
            trim_published  <= TRIM_RESET;
        end else if (cfg_toggles[3]) begin
            status_held     <= status_ckr;
            k_ref_published <= k_ref;
            track_published <= track_count;
            gain_published  <= gain;
            trim_published  <= trim_q;
        end
    end

    // OUTPUTS
    // FINE and BAND come from one register, loaded with the codes that the logic takes at each edge,
    // so the banks never see a glitch and the filter has the whole cycle. A stored start on its own
    // channel loads the stored codes from the first edge, so that they stand before its code search.
    logic [4:0] band_out;
    logic [7:0] fine_out;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            band_out <= BAND_RESET;
            fine_out <= (MODE_RESET[1] || MODE_RESET[2]) ? FINE_RESET : 8'd128;
            open_out <= 1'b0;
        end else begin
            open_out <= open_loop;
            band_out <= open_loop ? cfg_band_set : (state == SEARCH) ? search_ahead :
                        band_pending ? band_target : stored_codes ? stored_band : band_q;
            fine_out <= open_loop ? cfg_fine_set :
                        !parked   ? filter_ahead :
                        (stored_run || stored_codes) ? stored_integral[15:8] :
                        band_override ? cfg_fine_set : 8'd128;
        end
    end

    assign trim      = trim_q;
    assign band      = band_out;
    assign fine      = fine_out;
    assign dtc_code  = phase_code;
    assign out_en    = out_en_force || out_en_q;
    assign lock_lost = lock_lost_q;

endmodule
