// ---------------------------------------------------------------------------
// ctrl.sv : leodll sequencer, band search, trim and lock
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module ctrl (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       bias_ok,

  input  logic [9:1] s,
  input  logic       win,
  input  logic       ref_ok,
  input  logic       ref_gap,
  input  logic       vc_hi,
  input  logic       vc_lo,

  output logic [2:0] band,
  output logic [3:0] trim,
  output logic       cal,
  output logic       appr,
  output logic [1:0] preset,
  output logic       hold,
  output logic       arm,
  output logic       samp_en,
  output logic       lock,
  output logic       oob,
  output logic       trim_fail,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  // -------------------------------------------------------------------------
  // Constants
  // -------------------------------------------------------------------------

  typedef enum logic [3:0] {
    ST_RESET         = 4'd0,
    ST_IDLE          = 4'd1,
    ST_SEARCH        = 4'd2,
    ST_CHECK_MIN     = 4'd3,
    ST_CHECK_MAX     = 4'd4,
    ST_TRIM_PRESET   = 4'd5,
    ST_APPROACH      = 4'd6,
    ST_TRIM_REPRESET = 4'd7,
    ST_APPROACH_BACK = 4'd8,
    ST_CAL_START     = 4'd9,
    ST_CAL_COUNT     = 4'd10,
    ST_ACQ_PRESET    = 4'd11,
    ST_ACQUIRE       = 4'd12,
    ST_LOCKED        = 4'd13,
    ST_REF_WAIT      = 4'd14,
    ST_TEST_PROBE    = 4'd15
  } state_t;

  localparam logic [1:0] PRESET_RELEASE = 2'b00;
  localparam logic [1:0] PRESET_VMIN    = 2'b01;
  localparam logic [1:0] PRESET_VMID    = 2'b10;
  localparam logic [1:0] PRESET_VMAX    = 2'b11;

  localparam logic [3:0] PROBE_LAST      = 4'd11;   // twelve cycles a probe
  localparam logic [3:0] PROBE_FIRST_VOTE = 4'd4;   // preset settle 2, synchroniser 2
  localparam logic [3:0] VOTE_MAJORITY   = 4'd5;    // of 8

  localparam logic [8:0] SETTLE_LAST      = 9'd1;
  localparam logic [8:0] REF_BACK_LAST    = 9'd3;
  localparam logic [8:0] SYNC_LAST        = 9'd3;
  // A span count past its limit leaves eps under 0.04 even at code 15, and
  // the acquire timeout is twice the lock run; a ramp kept going past these
  // only sits on the pump's rail.
  localparam logic [5:0] APPROACH_LIMIT   = 6'd40;
  localparam logic [5:0] APPROACH_BACKOFF = 6'd6;
  localparam logic [8:0] CAL_START_LIMIT  = 9'd63;
  localparam logic [7:0] SPAN_LIMIT_LOWER = 8'd72;
  localparam logic [7:0] SPAN_LIMIT_UPPER = 8'd93;
  localparam logic [8:0] ACQ_TIMEOUT      = 9'd64;
  localparam logic [5:0] LOCK_RUN         = 6'd32;
  localparam logic [3:0] LOSS_COUNT       = 4'd4;
  localparam logic [3:0] TRIM_DEFAULT     = 4'd8;
  localparam logic [3:0] RAIL_DEBOUNCE    = 4'd8;

  localparam logic MOVE_DOWN = 1'b0;
  localparam logic MOVE_UP   = 1'b1;

  // -------------------------------------------------------------------------
  // Reset and input synchronisers
  // -------------------------------------------------------------------------

  logic [1:0] rst_pipe;
  logic       rst_n_int;
  logic       rst_n_gated;

  assign rst_n_gated = rst_n & bias_ok;

  always_ff @(posedge clk_div or negedge rst_n_gated) begin
    if (!rst_n_gated) rst_pipe <= 2'b00;
    else              rst_pipe <= {rst_pipe[0], 1'b1};
  end

  assign rst_n_int = rst_pipe[1];

  logic [9:1] s_meta, s_sync;
  logic       win_meta, win_sync;
  logic       ref_ok_meta, ref_ok_sync;
  logic       gap_free_meta, gap_free_sync;
  logic       vc_hi_meta, vc_hi_sync;
  logic       vc_lo_meta, vc_lo_sync;
  logic       ref_clear_n, gap_clear_n;

  always_ff @(posedge clk_div or negedge rst_n_int) begin
    if (!rst_n_int) begin
      s_meta     <= '0;
      s_sync     <= '0;
      win_meta   <= 1'b0;
      win_sync   <= 1'b0;
      vc_hi_meta <= 1'b0;
      vc_hi_sync <= 1'b0;
      vc_lo_meta <= 1'b0;
      vc_lo_sync <= 1'b0;
    end else begin
      s_meta     <= s;
      s_sync     <= s_meta;
      win_meta   <= win;
      win_sync   <= win_meta;
      vc_hi_meta <= vc_hi;
      vc_hi_sync <= vc_hi_meta;
      vc_lo_meta <= vc_lo;
      vc_lo_sync <= vc_lo_meta;
    end
  end

  // ref_ok and ref_gap clear their synchronisers at once, because clk_div
  // stops with the reference; each is released two clk_div edges after the
  // reference returns
  assign ref_clear_n = ref_ok & rst_n_int;
  assign gap_clear_n = ~ref_gap & rst_n_int;

  always_ff @(posedge clk_div or negedge ref_clear_n) begin
    if (!ref_clear_n) begin
      ref_ok_meta <= 1'b0;
      ref_ok_sync <= 1'b0;
    end else begin
      ref_ok_meta <= 1'b1;
      ref_ok_sync <= ref_ok_meta;
    end
  end

  always_ff @(posedge clk_div or negedge gap_clear_n) begin
    if (!gap_clear_n) begin
      gap_free_meta <= 1'b0;
      gap_free_sync <= 1'b0;
    end else begin
      gap_free_meta <= 1'b1;
      gap_free_sync <= gap_free_meta;
    end
  end

  // -------------------------------------------------------------------------
  // Reference loss flag
  // -------------------------------------------------------------------------

  // A stopped reference also stops clk_div, so the raw ref_ok gates hold, lock
  // and oob directly, and the flag is set at the first clk_div edge after the
  // reference returns, since ref_ok_sync was cleared with the loss. The flag
  // comes out of reset set, so oob stays high until the reference has been
  // seen for REF_BACK_LAST cycles and the sequence starts.
  logic ref_lost_q;
  logic ref_lost_clear;

  always_ff @(posedge clk_div or negedge rst_n_int) begin
    if (!rst_n_int)          ref_lost_q <= 1'b1;
    else if (!ref_ok_sync)   ref_lost_q <= 1'b1;
    else if (ref_lost_clear) ref_lost_q <= 1'b0;
  end

  // -------------------------------------------------------------------------
  // Thermometer decisions
  // -------------------------------------------------------------------------

  logic line_late;
  logic tap9_late, tap7_late;
  logic start_tap_late, end_tap_late;
  logic upper_span;

  assign line_late      = |(s_sync[7:1] & ~s_sync[8:2]);
  assign tap9_late      = ~s_sync[9];
  assign tap7_late      = ~s_sync[7];
  assign start_tap_late = upper_span ? ~s_sync[8] : ~s_sync[9];
  assign end_tap_late   = upper_span ? ~s_sync[7] : ~s_sync[8];

  // -------------------------------------------------------------------------
  // Trim tables
  // -------------------------------------------------------------------------

  // Nearest code to I_CP K_d / C_f = 0.058 from a calibration at code 8:
  // 8 + code is 0.464 * delta_n on the lower span and 0.361 * delta_n on the
  // upper one. With the detector's charge gain (0.86 to 1.15 from code 0 to
  // 15) the loop gain then sits near 0.063, the middle of 0.04 to 0.1.
  function automatic logic [3:0] trim_lower(input logic [7:0] count);
    if      (count < 8'd19) trim_lower = 4'd0;
    else if (count < 8'd21) trim_lower = 4'd1;
    else if (count < 8'd23) trim_lower = 4'd2;
    else if (count < 8'd25) trim_lower = 4'd3;
    else if (count < 8'd27) trim_lower = 4'd4;
    else if (count < 8'd30) trim_lower = 4'd5;
    else if (count < 8'd32) trim_lower = 4'd6;
    else if (count < 8'd34) trim_lower = 4'd7;
    else if (count < 8'd36) trim_lower = 4'd8;
    else if (count < 8'd38) trim_lower = 4'd9;
    else if (count < 8'd40) trim_lower = 4'd10;
    else if (count < 8'd43) trim_lower = 4'd11;
    else if (count < 8'd45) trim_lower = 4'd12;
    else if (count < 8'd47) trim_lower = 4'd13;
    else if (count < 8'd49) trim_lower = 4'd14;
    else                    trim_lower = 4'd15;
  endfunction

  function automatic logic [3:0] trim_upper(input logic [7:0] count);
    if      (count < 8'd24) trim_upper = 4'd0;
    else if (count < 8'd27) trim_upper = 4'd1;
    else if (count < 8'd30) trim_upper = 4'd2;
    else if (count < 8'd32) trim_upper = 4'd3;
    else if (count < 8'd35) trim_upper = 4'd4;
    else if (count < 8'd38) trim_upper = 4'd5;
    else if (count < 8'd41) trim_upper = 4'd6;
    else if (count < 8'd43) trim_upper = 4'd7;
    else if (count < 8'd46) trim_upper = 4'd8;
    else if (count < 8'd49) trim_upper = 4'd9;
    else if (count < 8'd52) trim_upper = 4'd10;
    else if (count < 8'd55) trim_upper = 4'd11;
    else if (count < 8'd57) trim_upper = 4'd12;
    else if (count < 8'd60) trim_upper = 4'd13;
    else if (count < 8'd63) trim_upper = 4'd14;
    else                    trim_upper = 4'd15;
  endfunction

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CONTROL    = 4'd0;
  localparam logic [3:0] ADDR_FORCE_BAND = 4'd1;
  localparam logic [3:0] ADDR_FORCE_TRIM = 4'd2;
  localparam logic [3:0] ADDR_PROBE      = 4'd3;
  localparam logic [3:0] ADDR_STATUS     = 4'd4;
  localparam logic [3:0] ADDR_CODES      = 4'd5;
  localparam logic [3:0] ADDR_DELTA_N    = 4'd6;
  localparam logic [3:0] ADDR_APPROACH   = 4'd7;
  localparam logic [3:0] ADDR_EVENTS     = 4'd8;

  logic       enable_q;
  logic       restart_req;
  logic [2:0] force_band_q;
  logic       force_band_en;
  logic [3:0] force_trim_q;
  logic       force_trim_en;
  logic [2:0] probe_band_q;
  logic       probe_req;
  logic       probe_done_q;
  logic       probe_late_q;
  logic       probe_taken;
  logic [4:0] event_clear;
  logic       unused_wdata;

  assign unused_wdata = ^reg_wdata[6:5];

  // A write to either force register restarts the sequence, which takes the
  // new setting in ST_RESET.
  always_ff @(posedge clk_div or negedge rst_n_int) begin
    if (!rst_n_int) begin
      enable_q      <= 1'b1;
      restart_req   <= 1'b0;
      force_band_q  <= 3'd0;
      force_band_en <= 1'b0;
      force_trim_q  <= TRIM_DEFAULT;
      force_trim_en <= 1'b0;
      probe_band_q  <= 3'd0;
      probe_req     <= 1'b0;
      event_clear   <= 5'd0;
    end else begin
      restart_req <= 1'b0;
      event_clear <= 5'd0;
      if (probe_taken) probe_req <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            enable_q    <= reg_wdata[0];
            restart_req <= reg_wdata[1];
          end
          ADDR_FORCE_BAND: begin
            force_band_q  <= reg_wdata[2:0];
            force_band_en <= reg_wdata[7];
            restart_req   <= 1'b1;
          end
          ADDR_FORCE_TRIM: begin
            force_trim_q  <= reg_wdata[3:0];
            force_trim_en <= reg_wdata[7];
            restart_req   <= 1'b1;
          end
          ADDR_PROBE: begin
            probe_band_q <= reg_wdata[2:0];
            probe_req    <= 1'b1;
          end
          ADDR_EVENTS: event_clear <= reg_wdata[4:0];
          default: ;
        endcase
      end
    end
  end

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

  state_t     state;
  logic [2:0] band_q;
  logic [3:0] trim_q;
  logic [1:0] search_bit;
  logic       moved, last_move;
  logic [3:0] probe_cycle;
  logic [3:0] late_votes, tap9_votes, tap7_votes;
  logic       centre_tried, centre_move;
  logic [8:0] step_count;
  logic [5:0] n_approach;
  logic [7:0] delta_n;
  logic       start_seen_early, event_prev;
  logic [5:0] win_run;
  logic [6:0] win_history;
  logic       lock_q, oob_q, trim_fail_q, hold_q, appr_q;
  logic       override_band, override_trim, halt_q;
  logic [3:0] override_code;
  logic [3:0] rail_count;
  logic [2:0] left_band;
  logic       left_valid;
  logic       acq_timeout_q, trim_range_q, step_refused_q, band_stepped_q, gap_seen_q;

  logic       probe_end, probe_late, probe_tap9_late, probe_tap7_late;
  logic [3:0] late_total, tap9_total, tap7_total, window_misses;
  logic [7:0] span_limit;
  logic [7:0] history_next;
  logic [3:0] count_code;
  logic [4:0] gain_forced, gain_counted;
  logic       gain_low, gain_high;
  logic       rail_hit, rail_up, step_allowed;
  logic [2:0] step_band;
  logic       gap_restart;

  assign probe_end       = (probe_cycle == PROBE_LAST);
  assign late_total      = late_votes + {3'd0, line_late};
  assign tap9_total      = tap9_votes + {3'd0, tap9_late};
  assign tap7_total      = tap7_votes + {3'd0, tap7_late};
  assign probe_late      = (late_total >= VOTE_MAJORITY);
  assign probe_tap9_late = (tap9_total >= VOTE_MAJORITY);
  assign probe_tap7_late = (tap7_total >= VOTE_MAJORITY);
  assign span_limit      = upper_span ? SPAN_LIMIT_UPPER : SPAN_LIMIT_LOWER;
  assign history_next    = {win_history, win_sync};
  assign probe_taken     = (state == ST_IDLE) && probe_req && !restart_req;
  assign ref_lost_clear  = (state == ST_REF_WAIT) && ref_ok_sync && (step_count >= REF_BACK_LAST);

  // forced trim against the count's own code: gain goes as 8 + code, and
  // the count's code aims at 0.058, so 0.04 and 0.1 are the ratios 20/29
  // and 50/29
  assign count_code   = upper_span ? trim_upper(delta_n) : trim_lower(delta_n);
  assign gain_forced  = 5'd8 + {1'b0, override_code};
  assign gain_counted = 5'd8 + {1'b0, count_code};
  assign gain_low     = 11'd29 * {6'd0, gain_forced} < 11'd20 * {6'd0, gain_counted};
  assign gain_high    = 11'd29 * {6'd0, gain_forced} > 11'd50 * {6'd0, gain_counted};

  // band step on the vc monitor, refused at the band ends, under override
  // and back into the band just left
  assign rail_up      = vc_hi_sync;
  assign rail_hit     = (vc_hi_sync || vc_lo_sync) && rail_count == RAIL_DEBOUNCE - 4'd1;
  assign step_band    = rail_up ? band_q + 3'd1 : band_q - 3'd1;
  assign step_allowed = !override_band && !override_trim
                        && (rail_up ? band_q != 3'd7 : band_q != 3'd0)
                        && !(left_valid && step_band == left_band);

  // A short reference gap re-acquires from a lock; anywhere else in the
  // sequence it restarts. A gap longer than the refdet time base also drops
  // ref_ok and goes through ST_REF_WAIT instead.
  assign gap_restart  = !gap_free_sync && ref_ok_sync
                        && state != ST_RESET && state != ST_IDLE && state != ST_TEST_PROBE
                        && state != ST_REF_WAIT;

  always_comb begin
    window_misses = 4'd0;
    for (int i = 0; i < 8; i++) window_misses = window_misses + {3'd0, ~history_next[i]};
  end

  always_ff @(posedge clk_div or negedge rst_n_int) begin
    if (!rst_n_int) begin
      state            <= ST_RESET;
      band_q           <= 3'd0;
      trim_q           <= TRIM_DEFAULT;
      search_bit       <= 2'd2;
      moved            <= 1'b0;
      last_move        <= MOVE_DOWN;
      upper_span       <= 1'b0;
      probe_cycle      <= 4'd0;
      late_votes       <= 4'd0;
      tap9_votes       <= 4'd0;
      tap7_votes       <= 4'd0;
      centre_tried     <= 1'b0;
      centre_move      <= 1'b0;
      step_count       <= 9'd0;
      n_approach       <= 6'd0;
      delta_n          <= 8'd0;
      start_seen_early <= 1'b0;
      event_prev       <= 1'b0;
      win_run          <= 6'd0;
      win_history      <= 7'h7f;
      lock_q           <= 1'b0;
      oob_q            <= 1'b0;
      trim_fail_q      <= 1'b0;
      probe_done_q     <= 1'b0;
      probe_late_q     <= 1'b0;
      preset           <= PRESET_VMIN;
      hold_q           <= 1'b1;
      arm              <= 1'b0;
      cal              <= 1'b0;
      appr_q           <= 1'b0;
      samp_en          <= 1'b0;
      override_band    <= 1'b0;
      override_trim    <= 1'b0;
      override_code    <= TRIM_DEFAULT;
      halt_q           <= 1'b0;
      rail_count       <= 4'd0;
      left_band        <= 3'd0;
      left_valid       <= 1'b0;
      acq_timeout_q    <= 1'b0;
      trim_range_q     <= 1'b0;
      step_refused_q   <= 1'b0;
      band_stepped_q   <= 1'b0;
      gap_seen_q       <= 1'b0;
    end else begin

      // status events
      if (event_clear[0]) acq_timeout_q  <= 1'b0;
      if (event_clear[1]) trim_range_q   <= 1'b0;
      if (event_clear[2]) step_refused_q <= 1'b0;
      if (event_clear[3]) band_stepped_q <= 1'b0;
      if (event_clear[4]) gap_seen_q     <= 1'b0;
      if (reg_we)         halt_q         <= 1'b0;

      // probe engine
      if (probe_end) begin
        probe_cycle <= 4'd0;
        late_votes  <= 4'd0;
        tap9_votes  <= 4'd0;
        tap7_votes  <= 4'd0;
      end else begin
        probe_cycle <= probe_cycle + 4'd1;
        if (probe_cycle >= PROBE_FIRST_VOTE) begin
          late_votes <= late_total;
          tap9_votes <= tap9_total;
          tap7_votes <= tap7_total;
        end
      end

      step_count <= step_count + 9'd1;
      event_prev <= 1'b0;

      case (state)

        // reset, V_min
        ST_RESET: begin
          preset  <= PRESET_VMIN;
          hold_q  <= 1'b1;
          arm     <= 1'b0;
          cal     <= 1'b0;
          appr_q  <= 1'b0;
          lock_q  <= 1'b0;
          samp_en <= 1'b0;
          if (step_count >= SETTLE_LAST && !halt_q) begin
            step_count    <= 9'd0;
            override_band <= force_band_en;
            override_trim <= force_trim_en;
            override_code <= force_trim_q;
            left_valid    <= 1'b0;
            if (!enable_q) begin
              state <= ST_IDLE;
            end else if (force_band_en) begin
              // a forced band takes both end checks, for its span and its fit
              state       <= ST_CHECK_MIN;
              band_q      <= force_band_q;
              centre_tried <= 1'b0;
              centre_move <= 1'b0;
              preset      <= PRESET_VMIN;
              samp_en     <= 1'b1;
              probe_cycle <= 4'd0;
              late_votes  <= 4'd0;
              tap9_votes  <= 4'd0;
              tap7_votes  <= 4'd0;
            end else begin
              state       <= ST_SEARCH;
              band_q      <= 3'b100;
              search_bit  <= 2'd2;
              moved       <= 1'b0;
              centre_tried <= 1'b0;
              centre_move <= 1'b0;
              preset      <= PRESET_VMID;
              samp_en     <= 1'b1;
              probe_cycle <= 4'd0;
              late_votes  <= 4'd0;
              tap9_votes  <= 4'd0;
              tap7_votes  <= 4'd0;
            end
          end else if (halt_q) begin
            step_count <= 9'd0;
          end
        end

        // register test mode
        ST_IDLE: begin
          preset  <= PRESET_VMIN;
          hold_q  <= 1'b1;
          samp_en <= 1'b0;
          if (enable_q) begin
            state      <= ST_RESET;
            step_count <= 9'd0;
          end else if (probe_taken) begin
            state        <= ST_TEST_PROBE;
            band_q       <= probe_band_q;
            preset       <= PRESET_VMID;
            samp_en      <= 1'b1;
            probe_done_q <= 1'b0;
            probe_cycle  <= 4'd0;
            late_votes   <= 4'd0;
            tap9_votes   <= 4'd0;
            tap7_votes   <= 4'd0;
          end
        end

        ST_TEST_PROBE: begin
          if (probe_end) begin
            probe_done_q <= 1'b1;
            probe_late_q <= probe_late;
            state        <= ST_IDLE;
          end
        end

        // binary band search at V_mid
        ST_SEARCH: begin
          if (probe_end) begin
            if (probe_late) band_q[search_bit] <= 1'b0;
            if (search_bit == 2'd0) begin
              state  <= ST_CHECK_MIN;
              preset <= PRESET_VMIN;
            end else begin
              band_q[search_bit - 2'd1] <= 1'b1;
              search_bit <= search_bit - 2'd1;
            end
          end
        end

        // end checks: early at V_min, late at V_max
        ST_CHECK_MIN: begin
          if (probe_end) begin
            upper_span <= probe_tap9_late;
            if (centre_move) begin
              // the band above is kept only if its V_min end is more than T/9
              // short of T; otherwise the band below is checked again for its span
              centre_move <= 1'b0;
              if (!probe_tap9_late) begin
                state  <= ST_CHECK_MAX;
                preset <= PRESET_VMAX;
              end else begin
                band_q <= band_q - 3'd1;
              end
            end else if (!probe_late) begin
              state  <= ST_CHECK_MAX;
              preset <= PRESET_VMAX;
            end else if (override_band) begin
              oob_q      <= 1'b1;
              halt_q     <= 1'b1;
              state      <= ST_RESET;
              step_count <= 9'd0;
            end else if (band_q == 3'd0 || (moved && last_move == MOVE_UP)) begin
              oob_q  <= 1'b1;
              state  <= ST_RESET;
              step_count <= 9'd0;
            end else begin
              band_q    <= band_q - 3'd1;
              moved     <= 1'b1;
              last_move <= MOVE_DOWN;
            end
          end
        end

        ST_CHECK_MAX: begin
          if (probe_end) begin
            if (probe_late && !probe_tap7_late && !override_band && !centre_tried
                && band_q != 3'd7) begin
              // V_max less than T/7 past T: try the band above once, so a later
              // step of T or a drift of the line has room on both sides
              centre_tried <= 1'b1;
              centre_move  <= 1'b1;
              band_q       <= band_q + 3'd1;
              state        <= ST_CHECK_MIN;
              preset       <= PRESET_VMIN;
            end else if (probe_late) begin
              oob_q      <= 1'b0;
              step_count <= 9'd0;
              preset     <= PRESET_VMIN;
              state      <= ST_TRIM_PRESET;
            end else if (override_band) begin
              oob_q      <= 1'b1;
              halt_q     <= 1'b1;
              state      <= ST_RESET;
              step_count <= 9'd0;
            end else if (band_q == 3'd7 || (moved && last_move == MOVE_DOWN)) begin
              oob_q      <= 1'b1;
              state      <= ST_RESET;
              step_count <= 9'd0;
            end else begin
              band_q    <= band_q + 3'd1;
              moved     <= 1'b1;
              last_move <= MOVE_UP;
              state     <= ST_CHECK_MIN;
              preset    <= PRESET_VMIN;
            end
          end
        end

        // trim: approach at 8 x I_cal from V_min
        ST_TRIM_PRESET: begin
          preset <= PRESET_VMIN;
          hold_q <= 1'b1;
          trim_q <= TRIM_DEFAULT;
          if (step_count >= SETTLE_LAST) begin
            state      <= ST_APPROACH;
            preset     <= PRESET_RELEASE;
            hold_q     <= 1'b0;
            appr_q     <= 1'b1;
            n_approach <= 6'd0;
          end
        end

        ST_APPROACH: begin
          n_approach <= n_approach + 6'd1;
          event_prev <= start_tap_late;
          // The start event is seen about four cycles late, so a ramp that
          // reaches vc_hi ends there too; the calibration then looks for the
          // start on I_cal.
          if ((start_tap_late && event_prev) || vc_hi_sync) begin
            state      <= ST_TRIM_REPRESET;
            appr_q     <= 1'b0;
            preset     <= PRESET_VMIN;
            hold_q     <= 1'b1;
            step_count <= 9'd0;
          end else if (n_approach == APPROACH_LIMIT) begin
            trim_fail_q <= 1'b1;
            appr_q      <= 1'b0;
            state       <= ST_RESET;
            step_count  <= 9'd0;
          end
        end

        ST_TRIM_REPRESET: begin
          if (step_count >= SETTLE_LAST) begin
            preset     <= PRESET_RELEASE;
            hold_q     <= 1'b0;
            step_count <= 9'd0;
            // the start event was seen about four cycles late (sampler,
            // synchroniser, debounce), so stop six approach steps short;
            // a start that near V_min is taken on I_cal alone
            if (n_approach > APPROACH_BACKOFF) begin
              state      <= ST_APPROACH_BACK;
              appr_q     <= 1'b1;
              n_approach <= n_approach - APPROACH_BACKOFF;
            end else begin
              state            <= ST_CAL_START;
              cal              <= 1'b1;
              n_approach       <= 6'd0;
              start_seen_early <= 1'b0;
            end
          end
        end

        ST_APPROACH_BACK: begin
          if (step_count[5:0] + 6'd1 >= n_approach) begin
            state            <= ST_CAL_START;
            appr_q           <= 1'b0;
            cal              <= 1'b1;
            step_count       <= 9'd0;
            start_seen_early <= 1'b0;
          end
        end

        // span on I_cal, counted in clk_div cycles
        ST_CAL_START: begin
          event_prev <= start_tap_late;
          if (!start_tap_late && step_count >= SYNC_LAST) start_seen_early <= 1'b1;
          if (start_tap_late && !start_seen_early && step_count >= SYNC_LAST
              && n_approach == 6'd0) begin
            // a ramp from V_min crossed the start within the synchroniser
            // delay, so the count starts here
            state      <= ST_CAL_COUNT;
            delta_n    <= 8'd1;
            event_prev <= 1'b0;
          end else if (start_tap_late && !start_seen_early && step_count >= SYNC_LAST) begin
            // overshoot: approach again from V_min, one back-off further
            state      <= ST_TRIM_REPRESET;
            cal        <= 1'b0;
            preset     <= PRESET_VMIN;
            hold_q     <= 1'b1;
            step_count <= 9'd0;
          end else if (start_seen_early && start_tap_late && event_prev) begin
            state      <= ST_CAL_COUNT;
            delta_n    <= 8'd1;
            event_prev <= 1'b0;
          end else if (step_count == CAL_START_LIMIT) begin
            trim_fail_q <= 1'b1;
            cal         <= 1'b0;
            state       <= ST_RESET;
            step_count  <= 9'd0;
          end
        end

        ST_CAL_COUNT: begin
          event_prev <= end_tap_late;
          if (!(end_tap_late && event_prev)) delta_n <= delta_n + 8'd1;
          if (end_tap_late && event_prev) begin
            trim_q      <= override_trim ? override_code : count_code;
            if (override_trim) trim_range_q <= gain_low || gain_high;
            trim_fail_q <= 1'b0;
            cal         <= 1'b0;
            preset      <= PRESET_VMIN;
            hold_q      <= 1'b1;
            state       <= ST_ACQ_PRESET;
            step_count  <= 9'd0;
          end else if (delta_n == span_limit) begin
            trim_fail_q <= 1'b1;
            cal         <= 1'b0;
            state       <= ST_RESET;
            step_count  <= 9'd0;
          end
        end

        // acquire from V_min
        ST_ACQ_PRESET: begin
          preset <= PRESET_VMIN;
          hold_q <= 1'b1;
          if (step_count >= SETTLE_LAST) begin
            state      <= ST_ACQUIRE;
            preset     <= PRESET_RELEASE;
            hold_q     <= 1'b0;
            step_count <= 9'd0;
            win_run    <= 6'd0;
          end
        end

        ST_ACQUIRE: begin
          arm     <= 1'b1;
          win_run <= (win_sync && arm) ? win_run + 6'd1 : 6'd0;
          if (win_run == LOCK_RUN) begin
            state       <= ST_LOCKED;
            lock_q      <= 1'b1;
            samp_en     <= 1'b0;
            win_history <= 7'h7f;
            rail_count  <= 4'd0;
          end else if (step_count == ACQ_TIMEOUT) begin
            acq_timeout_q <= 1'b1;
            state         <= ST_RESET;
            arm           <= 1'b0;
            step_count    <= 9'd0;
          end
        end

        // lock and loss of lock
        ST_LOCKED: begin
          win_history <= history_next[6:0];
          if (!(vc_hi_sync || vc_lo_sync))      rail_count <= 4'd0;
          else if (rail_count != RAIL_DEBOUNCE) rail_count <= rail_count + 4'd1;

          if (window_misses >= LOSS_COUNT) begin
            state      <= ST_RESET;
            lock_q     <= 1'b0;
            arm        <= 1'b0;
            step_count <= 9'd0;
          end else if (rail_hit && step_allowed) begin
            // re-acquire in the next band from V_min, trim kept
            band_stepped_q <= 1'b1;
            left_band      <= band_q;
            left_valid     <= 1'b1;
            band_q         <= step_band;
            state          <= ST_ACQ_PRESET;
            lock_q         <= 1'b0;
            arm            <= 1'b0;
            preset         <= PRESET_VMIN;
            hold_q         <= 1'b1;
            step_count     <= 9'd0;
          end else if (rail_hit) begin
            step_refused_q <= 1'b1;
          end
        end

        ST_REF_WAIT: begin
          hold_q  <= 1'b1;
          arm     <= 1'b0;
          cal     <= 1'b0;
          appr_q  <= 1'b0;
          lock_q  <= 1'b0;
          oob_q   <= 1'b1;
          if (!ref_ok_sync) begin
            step_count <= 9'd0;
          end else if (step_count >= REF_BACK_LAST) begin
            state      <= ST_RESET;
            step_count <= 9'd0;
          end
        end

        default: state <= ST_RESET;
      endcase

      // reference loss and restart override every state
      if (ref_lost_q && state != ST_REF_WAIT) begin
        state  <= ST_REF_WAIT;
        hold_q <= 1'b1;
        arm    <= 1'b0;
        cal    <= 1'b0;
        appr_q <= 1'b0;
        lock_q <= 1'b0;
        oob_q  <= 1'b1;
        step_count <= 9'd0;
      end else if (gap_restart && !restart_req) begin
        gap_seen_q <= 1'b1;
        hold_q     <= 1'b1;
        arm        <= 1'b0;
        cal        <= 1'b0;
        appr_q     <= 1'b0;
        lock_q     <= 1'b0;
        preset     <= PRESET_VMIN;
        step_count <= 9'd0;
        if (state == ST_ACQ_PRESET || state == ST_ACQUIRE || state == ST_LOCKED)
          state <= ST_ACQ_PRESET;
        else
          state <= ST_RESET;
      end else if (restart_req || (!enable_q && state != ST_IDLE && state != ST_TEST_PROBE
                                   && state != ST_RESET && state != ST_REF_WAIT)) begin
        state      <= ST_RESET;
        lock_q     <= 1'b0;
        arm        <= 1'b0;
        cal        <= 1'b0;
        appr_q     <= 1'b0;
        step_count <= 9'd0;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------------

  // vc_hi cuts the approach current without a synchroniser: a ramp of
  // 0.1 V a cycle would pass the line's clamp in the two cycles it takes
  assign band      = band_q;
  assign trim      = trim_q;
  assign appr      = appr_q & ~vc_hi;
  assign hold      = hold_q | ref_lost_q | ~ref_ok | ref_gap | ~gap_free_sync;
  assign lock      = lock_q & ~ref_lost_q & ref_ok & ~ref_gap & gap_free_sync;
  assign oob       = oob_q | ref_lost_q | ~ref_ok;
  assign trim_fail = trim_fail_q;

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:    reg_rdata = {7'd0, enable_q};
      ADDR_FORCE_BAND: reg_rdata = {force_band_en, 4'd0, force_band_q};
      ADDR_FORCE_TRIM: reg_rdata = {force_trim_en, 3'd0, force_trim_q};
      ADDR_PROBE:      reg_rdata = {probe_done_q, probe_late_q, 3'd0, probe_band_q};
      ADDR_STATUS:     reg_rdata = {state, 1'b0, trim_fail, oob, lock};
      ADDR_CODES:      reg_rdata = {trim, 1'b0, band};
      ADDR_DELTA_N:    reg_rdata = delta_n;
      ADDR_APPROACH:   reg_rdata = {2'd0, n_approach};
      ADDR_EVENTS:     reg_rdata = {override_trim, override_band, halt_q, gap_seen_q,
                                    band_stepped_q, step_refused_q, trim_range_q, acq_timeout_q};
      default:         reg_rdata = 8'd0;
    endcase
  end

endmodule
