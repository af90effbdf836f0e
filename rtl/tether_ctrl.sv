// tether-clock control logic
//
// tether_ctrl takes the PLL from reset to lock and through standby, clocked by refb. Once the
// bias has settled it finds the band by a binary search that counts divided-ring edges against
// refb, checks the neighbouring band, and counts Kvco on the side of vmid where the kept band
// will lock (over the whole preset span for a band that reads exactly on target) to set the gm
// code. The loop is then closed with the gm at its largest code and the helper charge pump on
// until the count has matched twice and quad has stayed constant, so that the sampling loop has
// taken the ring over. Lock is declared once quad has stayed constant again with the helper off.
// A slip, a count error, a write of N or a failed wake start band search again. Once the
// standby outputs are set, refb is gated off everywhere but the reset synchroniser and the
// control register, which wakes it. Only a standby entered in lock ends in Wake; one entered
// earlier presets the filter and acquires again with the helper, on the codes it had.

// kit clock gate in synthesis, a latch and an AND gate in simulation
module tether_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);
`ifdef SYNTHESIS
  ICGx1_ASAP7_75t_R gate (.CLK(clock), .ENA(enable), .SE(1'b0), .GCLK(gated));
`else
  logic open;
  always_latch if (!clock) open = enable;
  assign gated = clock & open;
`endif
endmodule

module tether_ctrl (
  input  logic       refb,
  input  logic       rst_n,
  input  logic       div,
  input  logic       lead,
  input  logic       quad,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       run,
  output logic       gm_en,
  output logic       cp_en,
  output logic       rstb,
  output logic       hold,
  output logic       preset,
  output logic [1:0] vsel,
  output logic       samp_en,
  output logic       pre_en,
  output logic [4:0] band,
  output logic [2:0] gm,
  output logic [4:0] n,
  output logic       locked,
  output logic       cal_fail,
  output logic       wake_fail
);

  // timing, in refb cycles
  localparam int SEARCH_WINDOW = 64;
  localparam int KVCO_WINDOW = 512;
  localparam int GM_TARGET = 51;
  localparam int BIAS_SETTLE = 50;
  localparam int BAND_SETTLE = 8;
  localparam int PRESET_SETTLE = 64;
  localparam int QUAD_QUIET = 64;
  localparam int ACQUIRE_TIMEOUT = 1000;
  localparam int WAKE_TIMEOUT = 500;
  localparam int WAKE_BOOST = 25;

  // Each Kvco window may count one edge more or less than the ring made, so a ring that does not
  // tune can still show a difference of two half periods. Counts up to this are taken as none.
  localparam int KVCO_FLOOR = 2;

  // The ring's tuning curve bends, flatter towards vlo and steeper towards vhi, so the slope at
  // the lock differs from the chord that the Kvco count measures. The code takes the slope at
  // the lock from the chord, bent by KVCO_BEND quarters of it across a half span.
  localparam int KVCO_BEND = 2;

  localparam logic [4:0] N_RESET = 5'd16;
  localparam logic [4:0] BAND_RESET = 5'd16;
  localparam logic [2:0] GM_RESET = 3'd4;
  localparam logic [2:0] GM_WAKE = 3'd7;

  localparam logic [1:0] VSEL_MID = 2'd0;
  localparam logic [1:0] VSEL_LOW = 2'd1;
  localparam logic [1:0] VSEL_HIGH = 2'd2;

  typedef enum logic [3:0] {
    OFF       = 4'd0,
    SEARCH    = 4'd1,
    NEIGHBOUR = 4'd2,
    KVCO      = 4'd3,
    PRESET    = 4'd4,
    ACQUIRE   = 4'd5,
    LOCKED    = 4'd6,
    STANDBY   = 4'd7,
    WAKE      = 4'd8,
    FAIL      = 4'd9
  } state_t;

  // en follows rst_n without a register, because the pulser that makes refb needs en and an
  // enable registered on refb would never rise.
  assign en = rst_n;

  // reset, asserted at once and released on refb
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // refb stopped in standby
  // parked rises on the refb edge after the one that sets the standby outputs. A write that
  // clears the standby bit opens the gate before the next edge, so wake starts on the same edge
  // as with a free-running clock.
  logic ctrl_standby, parked, clock_on, refb_gated;

  assign clock_on = !parked || !ctrl_standby;

  tether_clock_gate gate (.clock(refb), .enable(clock_on), .gated(refb_gated));

  // divided-ring counters in the div domain, one for each edge
  // They are released straight from rst_n, which is safe because rstb is still low then and the
  // divider holds div static. The Kvco count adds both, to halve its quantisation error. Twelve
  // bits hold a Kvco window with room to spare: 4.5 GHz / 12 makes 768 periods in 512 cycles.
  logic [11:0] rise_binary, rise_gray, fall_binary, fall_gray;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      rise_binary <= '0;
      rise_gray <= '0;
    end else begin
      rise_binary <= rise_binary + 12'd1;
      rise_gray <= (rise_binary + 12'd1) ^ ((rise_binary + 12'd1) >> 1);
    end

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      fall_binary <= '0;
      fall_gray <= '0;
    end else begin
      fall_binary <= fall_binary + 12'd1;
      fall_gray <= (fall_binary + 12'd1) ^ ((fall_binary + 12'd1) >> 1);
    end

  // Gray counts, lead and quad into refb
  logic [11:0] rise_meta, rise_sync, div_count, fall_meta, fall_sync, fall_count;
  logic [1:0]  quad_sync, lead_sync;
  logic        quad_last, quad_now, lead_now, quad_change;

  always_ff @(posedge refb_gated or negedge reset_n)
    if (!reset_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      div_count <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
      fall_count <= '0;
      quad_sync <= '0;
      lead_sync <= '0;
      quad_last <= 1'b0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
      for (int i = 0; i < 12; i++) begin
        div_count[i] <= ^(rise_sync >> i);
        fall_count[i] <= ^(fall_sync >> i);
      end
      quad_sync <= {quad_sync[0], quad};
      lead_sync <= {lead_sync[0], lead};
      quad_last <= quad_now;
    end

  assign quad_now = quad_sync[1];
  assign lead_now = lead_sync[1];
  assign quad_change = quad_now ^ quad_last;

  // registers and sequencer state
  state_t      state;
  logic        ctrl_manual;
  logic [4:0]  n_code, band_code, sar_base, alt_band;
  logic [2:0]  gm_code, sar_bit;
  logic [7:0]  kvco_count;
  logic        err, cal_fail_q, wake_fail_q;
  logic [9:0]  step_tick, timer;
  logic [11:0] snap, snap_fall, first_count;
  logic [12:0] first_edges;
  logic [1:0]  vsel_code, match_count;
  logic [6:0]  quiet;
  logic        step, helper, calibrated, manual_acquire, tried_neighbour, manual_pending;
  logic        standby_from_lock, kvco_full;

  // register writes
  logic write_ctrl, write_n, write_band, write_gm, frozen;
  logic n_good, band_good, gm_good, good_write, search_request, manual_request;

  assign write_ctrl = reg_we && reg_addr == 3'd0;
  assign write_n = reg_we && reg_addr == 3'd1;
  assign write_band = reg_we && reg_addr == 3'd2;
  assign write_gm = reg_we && reg_addr == 3'd3;
  assign frozen = state == STANDBY;

  assign n_good = write_n && reg_wdata >= 8'd12 && reg_wdata <= 8'd18 && !frozen;
  assign band_good = write_band && reg_wdata <= 8'd31 && !frozen;
  assign gm_good = write_gm && reg_wdata >= 8'd1 && reg_wdata <= 8'd7 && !frozen;
  assign good_write = write_ctrl || n_good || band_good || gm_good;

  assign search_request = n_good || (band_good && !ctrl_manual);
  assign manual_request = (band_good || gm_good) && ctrl_manual;

  // measurement windows
  // Search, neighbour and Kvco steps settle first, then count one window. Acquire, Locked and
  // Wake count back-to-back windows of SEARCH_WINDOW. The first search step follows a fresh
  // preset of the filter, which may start from anywhere on the tuning range, so it waits
  // PRESET_SETTLE like the Kvco steps; the later steps change only the band.
  logic [9:0]  settle_length, window_length;
  logic        tracking, window_done;
  logic [11:0] measured, measured_fall;
  logic [12:0] measured_edges;

  always_comb begin
    tracking = 1'b0;
    case (state)
      SEARCH, NEIGHBOUR: begin
        settle_length = state == SEARCH && sar_bit == 3'd4 ? 10'(PRESET_SETTLE) : 10'(BAND_SETTLE);
        window_length = 10'(SEARCH_WINDOW);
      end
      KVCO: begin
        settle_length = 10'(PRESET_SETTLE);
        window_length = kvco_full ? 10'(KVCO_WINDOW / 2) : 10'(KVCO_WINDOW);
      end
      ACQUIRE, LOCKED, WAKE: begin
        settle_length = 10'd0;
        window_length = 10'(SEARCH_WINDOW);
        tracking = 1'b1;
      end
      default: begin
        settle_length = 10'(PRESET_SETTLE);
        window_length = 10'd0;
      end
    endcase
  end

  assign window_done = step_tick == settle_length + window_length;
  assign measured = div_count - snap;
  assign measured_fall = fall_count - snap_fall;
  assign measured_edges = {1'b0, measured} + {1'b0, measured_fall};

  // count checks
  localparam logic [11:0] TARGET = 12'(SEARCH_WINDOW);
  logic        fast, matched;
  logic [11:0] distance, first_distance;

  assign fast = measured >= TARGET;
  assign matched = measured >= TARGET - 12'd1 && measured <= TARGET + 12'd1;
  assign distance = fast ? measured - TARGET : TARGET - measured;
  assign first_distance = first_count >= TARGET ? first_count - TARGET : TARGET - first_count;

  // gm code from the Kvco count
  // The loop locks on the side of vmid where the kept band reaches the target, and the ring's
  // curve bends, so Kvco is counted over that half of the preset span only. A band whose last
  // count at vmid read above the target runs fast and locks above vmid (Kvco is negative), so
  // it is counted at vmid and then vmid + 50 mV. A band that read below is counted at
  // vmid - 50 mV and then vmid. A read of exactly the target can be a count either side of it,
  // so that band locks near vmid and is counted at vmid - 50 mV and then vmid + 50 mV instead,
  // in windows of half the length. Every case thus gives D the same scale: 512 cycles over
  // 50 mV or 256 cycles over 100 mV.
  // D is the count of divided-ring periods at the lower level less that at the upper one. It is
  // counted on both edges, so E = 2 D is a whole number of half periods. N is left out on
  // purpose. D already carries 1/N, so the code rises with N and cancels the 1/N of Kpd in the
  // loop gain. E above 255 reads as 255 in KVCO.
  //
  // The lower window also tells where the lock lies in the span. X, its half periods above the
  // target (twice the window), is 0 for a lock at the lower level and E at the upper one. With
  // the chord bent by b = KVCO_BEND / 4 of itself across a half span, the slope at the lock is
  // E + b (X - E / 2) in half periods, with twice that bend across the whole span, and S is
  // eight times it. The code is 2 GM_TARGET over the slope, rounded half up and found without
  // a divider: code k is chosen when (2k - 1) S <= 32 GM_TARGET, then clamped to 1 to 7. A
  // lock so far out on the flat end that S is not positive gets code 7.
  logic signed [13:0] kvco_difference, kvco_excess;
  logic [7:0]         kvco_clamped;
  logic signed [19:0] kvco_chord, kvco_offset, kvco_slope;
  logic signed [23:0] gm_limit;
  logic [2:0]         gm_calibrated;

  assign kvco_difference = $signed({1'b0, first_edges}) - $signed({1'b0, measured_edges});
  assign kvco_clamped = kvco_difference > 14'sd255 ? 8'd255
                      : kvco_difference < 14'sd0 ? 8'd0 : kvco_difference[7:0];
  assign kvco_excess = $signed({1'b0, first_edges}) - $signed({3'b0, window_length, 1'b0});
  assign kvco_chord = $signed({12'd0, kvco_clamped});
  assign kvco_offset = kvco_full ? 20'sd4 * kvco_excess - 20'sd2 * kvco_chord
                                 : 20'sd2 * kvco_excess - kvco_chord;
  assign kvco_slope = 20'sd8 * kvco_chord + 20'(KVCO_BEND) * kvco_offset;
  assign gm_limit = 24'sd32 * 24'(GM_TARGET);

  always_comb begin
    gm_calibrated = 3'd1;
    for (int k = 2; k <= 7; k++)
      if (24'(2 * k - 1) * 24'(kvco_slope) <= gm_limit) gm_calibrated = 3'(k);
  end

  // events that start band search, in priority below standby
  logic lock_lost, wake_locked, begin_search;

  assign lock_lost = quad_change || (window_done && !matched);
  assign wake_locked = match_count == 2'd2 && quiet == 7'(QUAD_QUIET);

  always_comb begin
    case (state)
      OFF:     begin_search = timer == 10'(BIAS_SETTLE - 1) && !manual_pending && !manual_request;
      STANDBY: begin_search = !ctrl_standby && !calibrated;
      LOCKED:  begin_search = !ctrl_standby && (search_request || (!manual_request && lock_lost));
      WAKE:    begin_search = !ctrl_standby && (search_request || (!manual_request && !wake_locked
                              && timer == 10'(WAKE_TIMEOUT - 1)));
      default: begin_search = !ctrl_standby && search_request;
    endcase
  end

  // neighbour of the search result, on the far side of the target
  logic [4:0]  neighbour;
  logic        keep_result;
  logic [11:0] kept_count;

  assign keep_result = distance >= first_distance;
  assign kept_count = keep_result ? first_count : measured;

  always_comb begin
    if (fast && band_code != 5'd31) neighbour = band_code + 5'd1;
    else if (band_code != 5'd0)     neighbour = band_code - 5'd1;
    else                            neighbour = 5'd1;
  end

  // control register and write status, on the free-running refb
  always_ff @(posedge refb or negedge reset_n)
    if (!reset_n) begin
      ctrl_standby <= 1'b0;
      ctrl_manual <= 1'b0;
      err <= 1'b0;
    end else begin
      if (reg_we) err <= !good_write;
      if (write_ctrl) begin
        ctrl_standby <= reg_wdata[0];
        ctrl_manual <= reg_wdata[1];
      end
    end

  // sequencer
  always_ff @(posedge refb_gated or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      parked <= 1'b0;
      n_code <= N_RESET;
      band_code <= BAND_RESET;
      gm_code <= GM_RESET;
      kvco_count <= '0;
      cal_fail_q <= 1'b0;
      wake_fail_q <= 1'b0;
      sar_base <= '0;
      sar_bit <= '0;
      alt_band <= BAND_RESET;
      step_tick <= '0;
      timer <= '0;
      snap <= '0;
      snap_fall <= '0;
      first_count <= '0;
      first_edges <= '0;
      vsel_code <= VSEL_MID;
      match_count <= '0;
      quiet <= '0;
      step <= 1'b0;
      helper <= 1'b0;
      calibrated <= 1'b0;
      manual_acquire <= 1'b0;
      tried_neighbour <= 1'b0;
      manual_pending <= 1'b0;
      standby_from_lock <= 1'b0;
      kvco_full <= 1'b0;
    end else begin

      // register block
      if (n_good) n_code <= reg_wdata[4:0];
      if (band_good && ctrl_manual) band_code <= reg_wdata[4:0];
      if (gm_good) gm_code <= reg_wdata[2:0];

      parked <= state == STANDBY && ctrl_standby;

      // window and quad timers
      if (step_tick == settle_length) begin
        snap <= div_count;
        snap_fall <= fall_count;
      end
      step_tick <= window_done && tracking ? 10'd0 : step_tick + 10'd1;
      timer <= timer + 10'd1;
      if (quad_change) quiet <= '0;
      else if (quiet != 7'(QUAD_QUIET)) quiet <= quiet + 7'd1;

      if (begin_search) begin
        state <= SEARCH;
        if (search_request) cal_fail_q <= 1'b0;
        if (state == WAKE && !search_request) wake_fail_q <= 1'b1;
        calibrated <= 1'b0;
        tried_neighbour <= 1'b0;
        manual_acquire <= 1'b0;
        sar_base <= '0;
        sar_bit <= 3'd4;
        band_code <= 5'b10000;
        vsel_code <= VSEL_MID;
        step_tick <= '0;

      end else if (ctrl_standby && state != OFF && state != STANDBY) begin
        state <= STANDBY;
        wake_fail_q <= 1'b0;
        standby_from_lock <= state == LOCKED;

      end else if (state != OFF && state != STANDBY && manual_request) begin
        state <= PRESET;
        cal_fail_q <= 1'b0;
        calibrated <= 1'b1;
        manual_acquire <= 1'b1;
        vsel_code <= VSEL_MID;
        step_tick <= '0;

      end else begin
        case (state)

          OFF: begin
            if (manual_request) manual_pending <= 1'b1;
            if (timer == 10'(BIAS_SETTLE - 1)) begin
              state <= PRESET;
              step_tick <= '0;
              calibrated <= 1'b1;
              manual_acquire <= 1'b1;
            end
          end

          // binary search, highest bit first; a higher code is a slower ring
          SEARCH: if (window_done) begin
            step_tick <= '0;
            if (sar_bit == 3'd0) begin
              state <= NEIGHBOUR;
              step <= 1'b0;
              band_code <= fast ? band_code : sar_base;
            end else begin
              sar_base <= fast ? band_code : sar_base;
              band_code <= (fast ? band_code : sar_base) | (5'd1 << (sar_bit - 3'd1));
              sar_bit <= sar_bit - 3'd1;
            end
          end

          // count the result again, then its neighbour, and keep the closer
          NEIGHBOUR: if (window_done) begin
            step_tick <= '0;
            if (!step) begin
              step <= 1'b1;
              first_count <= measured;
              alt_band <= band_code;
              band_code <= neighbour;
            end else begin
              state <= KVCO;
              step <= 1'b0;
              vsel_code <= kept_count > TARGET ? VSEL_MID : VSEL_LOW;
              kvco_full <= kept_count == TARGET;
              if (keep_result) begin
                band_code <= alt_band;
                alt_band <= band_code;
              end
            end
          end

          // lower level first, then the upper one; each waits PRESET_SETTLE
          KVCO: if (window_done) begin
            step_tick <= '0;
            if (!step) begin
              step <= 1'b1;
              first_edges <= measured_edges;
              vsel_code <= vsel_code == VSEL_LOW && !kvco_full ? VSEL_MID : VSEL_HIGH;
            end else begin
              step <= 1'b0;
              vsel_code <= VSEL_MID;
              kvco_count <= kvco_clamped;
              if (kvco_difference <= $signed(14'(KVCO_FLOOR))) begin
                state <= FAIL;
                cal_fail_q <= 1'b1;
              end else begin
                state <= PRESET;
                gm_code <= gm_calibrated;
                calibrated <= 1'b1;
              end
            end
          end

          PRESET: if (window_done) begin
            state <= ACQUIRE;
            step_tick <= '0;
            timer <= '0;
            match_count <= '0;
            quiet <= '0;
            helper <= 1'b1;
          end

          // The count passes with the ring up to 1.6 % off, far outside the sampling loop's
          // pull-in, so the helper stays on until quad has been quiet as well. A quad change
          // after it has gone off only restarts the quiet count, because the ring crosses a
          // quarter period on its way back from where the helper held it.
          ACQUIRE: begin
            if (window_done) begin
              if (matched) begin
                if (match_count != 2'd2) match_count <= match_count + 2'd1;
              end else begin
                match_count <= '0;
                helper <= 1'b1;
              end
            end
            if (helper && match_count == 2'd2 && quiet == 7'(QUAD_QUIET)) begin
              helper <= 1'b0;
              quiet <= '0;
            end
            if (!helper && match_count == 2'd2 && quiet == 7'(QUAD_QUIET)) begin
              state <= LOCKED;
              cal_fail_q <= 1'b0;
            end else if (timer == 10'(ACQUIRE_TIMEOUT - 1)) begin
              helper <= 1'b0;
              step_tick <= '0;
              if (tried_neighbour || manual_acquire) begin
                state <= FAIL;
                cal_fail_q <= 1'b1;
              end else begin
                state <= PRESET;
                tried_neighbour <= 1'b1;
                band_code <= alt_band;
                alt_band <= band_code;
              end
            end
          end

          // Locked leaves only through begin_search (a slip seen on quad, a count off by more
          // than one, a write) or standby.
          LOCKED: ;

          // The held vctrl and the ring's phase suit the sampling loop alone only if the loop was
          // locked. Otherwise the filter is preset and Acquire runs again with the helper.
          STANDBY: if (!ctrl_standby) begin
            step_tick <= '0;
            if (standby_from_lock) begin
              state <= WAKE;
              timer <= '0;
              match_count <= '0;
              quiet <= '0;
            end else begin
              state <= PRESET;
              vsel_code <= VSEL_MID;
            end
          end

          WAKE: begin
            if (window_done) begin
              if (matched && match_count != 2'd2) match_count <= match_count + 2'd1;
              else if (!matched) match_count <= '0;
            end
            if (wake_locked) begin
              state <= LOCKED;
              cal_fail_q <= 1'b0;
            end
          end

          FAIL: ;

          default: state <= OFF;
        endcase
      end
    end

  // analog controls, registered so that they change together on one refb edge
  always_ff @(posedge refb_gated or negedge reset_n)
    if (!reset_n) begin
      run <= 1'b0;
      rstb <= 1'b0;
      hold <= 1'b0;
      preset <= 1'b0;
      vsel <= VSEL_MID;
      samp_en <= 1'b0;
      pre_en <= 1'b0;
      gm_en <= 1'b0;
      cp_en <= 1'b0;
      band <= BAND_RESET;
      gm <= GM_RESET;
      n <= N_RESET;
      locked <= 1'b0;
      cal_fail <= 1'b0;
      wake_fail <= 1'b0;
    end else begin
      run <= 1'b0;
      rstb <= 1'b0;
      hold <= 1'b0;
      preset <= 1'b0;
      vsel <= VSEL_MID;
      samp_en <= 1'b0;
      pre_en <= 1'b0;
      gm_en <= 1'b0;
      cp_en <= 1'b0;
      case (state)
        OFF, FAIL: begin
          preset <= 1'b1;
          pre_en <= 1'b1;
        end
        SEARCH, NEIGHBOUR, KVCO, PRESET: begin
          run <= 1'b1;
          rstb <= 1'b1;
          samp_en <= 1'b1;
          preset <= 1'b1;
          pre_en <= 1'b1;
          vsel <= vsel_code;
        end
        ACQUIRE, LOCKED, WAKE: begin
          run <= 1'b1;
          rstb <= 1'b1;
          samp_en <= 1'b1;
          gm_en <= 1'b1;
          cp_en <= state == ACQUIRE && helper;
        end
        STANDBY: hold <= 1'b1;
        default: ;
      endcase
      band <= band_code;
      gm <= state == ACQUIRE || (state == WAKE && timer < 10'(WAKE_BOOST)) ? GM_WAKE : gm_code;
      n <= n_code;
      locked <= state == LOCKED;
      cal_fail <= cal_fail_q;
      wake_fail <= wake_fail_q;
    end

  // register read
  always_comb
    case (reg_addr)
      3'd0: reg_rdata = {6'd0, ctrl_manual, ctrl_standby};
      3'd1: reg_rdata = {3'd0, n_code};
      3'd2: reg_rdata = {3'd0, band_code};
      3'd3: reg_rdata = {5'd0, gm_code};
      3'd4: reg_rdata = {state, err, wake_fail_q, cal_fail_q, state == LOCKED};
      3'd5: reg_rdata = kvco_count;
      3'd6: reg_rdata = {6'd0, quad_now, lead_now};
      default: reg_rdata = 8'd0;
    endcase

endmodule
