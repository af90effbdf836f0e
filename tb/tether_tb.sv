// tether_ctrl testbench, closed around a behavioural ring, divider, filter and slip detector
`timescale 1ps / 1ps

module tether_tb;

  // behavioural loop
  localparam int STEP_PS = 100;
  localparam real STEP = 100e-12;
  localparam longint STEPS_PER_REF = 40;
  localparam real F_REF = 250e6;
  localparam real VMID = 0.3;
  localparam real VSTEP = 0.05;
  localparam real V_LOW_RAIL = 0.1;
  localparam real V_HIGH_RAIL = 0.5;
  // Preset settling of C1, the slowest 1/e time of the three preset steps in the filter bench at
  // ss (26 to 31 ns), rounded up.
  localparam real PRESET_TAU = 32e-9;
  // A count may start only once the filter is this close to its preset level, the filter
  // bench's own settling tolerance.
  localparam real PRESET_SETTLED = 1e-3;
  // the sampling loop pulls in only within LOCK_IN of the target frequency
  localparam real LOCK_IN = 0.005;
  localparam real SAMPLING_PULL = 0.2;
  localparam real SAMPLING_LIMIT = 0.1;
  // A helper left on beside the sampling loop pushes its phase harder than the saturated
  // detector can pull back, so the loop slips. One slip moves the divided edge by a ring
  // period, which puts it inside the dead zone, so the push then stops.
  localparam real HELPER_PUSH = 0.03;
  // The dead zone lets the helper's own phase lock take out its last frequency error only
  // slowly, modelled as a residual that decays with HELPER_SETTLE while the pump is on.
  localparam real HELPER_SETTLE = 300.0;

  // logic under test
  localparam int SEARCH_WINDOW = 64;
  localparam int KVCO_WINDOW = 512;
  localparam int GM_TARGET = 51;
  localparam int QUAD_QUIET = 64;
  localparam int KVCO_FLOOR = 2;
  localparam int KVCO_BEND = 2;
  localparam int OFF = 0, SEARCH = 1, NEIGHBOUR = 2, KVCO = 3, PRESET = 4, ACQUIRE = 5;
  localparam int LOCKED = 6, STANDBY = 7, WAKE = 8, FAIL = 9;
  localparam int VSEL_MID = 0, VSEL_LOW = 1, VSEL_HIGH = 2;

  logic       refb = 1'b0, rst_n = 1'b0, div = 1'b0, lead = 1'b0, quad = 1'b0, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd4;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic       en, run, gm_en, cp_en, rstb, hold, preset, samp_en, pre_en;
  logic       locked, cal_fail, wake_fail;
  logic [1:0] vsel;
  logic [4:0] band, n;
  logic [2:0] gm;

  tether_ctrl dut (.*);

  // ring table and faults
  // Above vmid the ring tunes bend times as steeply as below it.
  real f_top, f_bottom, kvco_per_volt, bend, ring_scale, droop, broken_offset, start_vctrl;
  real helper_start, helper_residual;
  int  broken_band;
  bit  quad_frozen;

  function automatic real band_frequency(int code);
    return ring_scale * f_top * ((f_bottom / f_top) ** (real'(code) / 31.0));
  endfunction

  function automatic real slope_at(real v);
    return v > VMID ? bend * kvco_per_volt : kvco_per_volt;
  endfunction

  function automatic real ring_frequency(int code, real v);
    real f;
    f = band_frequency(code) * (1.0 + slope_at(v) * (v - VMID));
    if (code == broken_band && !preset) f = f * (1.0 + broken_offset);
    return f;
  endfunction

  function automatic real clamp(real x, real low, real high);
    return x < low ? low : x > high ? high : x;
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // vctrl at which the band reaches the target, as the helper sees it
  function automatic real lock_voltage(int code, real target);
    real offset, v;
    if (kvco_per_volt == 0.0) return vctrl;
    offset = target / band_frequency(code) - 1.0;
    v = VMID + offset / kvco_per_volt;
    if (v > VMID) begin
      if (bend == 0.0) return vctrl;
      v = VMID + offset / (bend * kvco_per_volt);
    end
    return clamp(v, V_LOW_RAIL, V_HIGH_RAIL);
  endfunction

  function automatic real preset_level(logic [1:0] select);
    return select == 2'd1 ? VMID - VSTEP : select == 2'd2 ? VMID + VSTEP : VMID;
  endfunction

  function automatic real wrapped(real cycles);
    real x;
    x = cycles - $floor(cycles);
    return x >= 0.5 ? x - 1.0 : x;
  endfunction

  // A count that follows a preset starts on this edge: the first search step, or a Kvco step.
  // The sequencer's state is read before the edge updates it.
  function automatic bit counting_after_preset();
    int state;
    state = int'(dut.state);
    return (state == KVCO || (state == SEARCH && dut.sar_bit == 3'd4))
           && dut.step_tick == dut.settle_length;
  endfunction

  // ring, divider and filter, stepped; refb comes from the same loop
  real    vctrl = VMID, phase = 0.0, divider_phase = 0.0, last_error = 0.0;
  real    count_residual = 0.0, worst_count_residual = 0.0;
  int     kvco_levels[$], kvco_cycles[$];
  int     kvco_start = 0, kept_read = -1;
  bit     helper_parked = 1'b0;
  longint step_count = 0;
  int     cycle = 0, release_cycle = 0;

  task automatic reference_edge();
    real error, f, target, v_lock, v_helper;
    bit  captured;
    target = real'(n) * F_REF;
    error = wrapped(phase);
    if (!quad_frozen) quad = error > 0.25 || error < -0.25;
    lead = error > 0.0;
    if (preset) helper_residual = helper_start;
    if (counting_after_preset()) begin
      if (int'(dut.state) == KVCO) begin
        if (!dut.step) begin
          kvco_levels.delete();
          kvco_cycles.delete();
        end
        kvco_levels.push_back(int'(vsel));
        kvco_start = cycle;
      end
      count_residual = magnitude(vctrl - preset_level(vsel));
      if (count_residual > worst_count_residual) worst_count_residual = count_residual;
    end
    if (int'(dut.state) == KVCO && dut.window_done) kvco_cycles.push_back(cycle - kvco_start);
    if (int'(dut.state) == NEIGHBOUR && dut.window_done && dut.step) kept_read = int'(dut.kept_count);

    if (magnitude(error - last_error) > 0.5) helper_parked = 1'b1;
    last_error = error;
    if (run && !preset && !hold) begin
      f = ring_frequency(int'(band), vctrl);
      v_lock = lock_voltage(int'(band), target);
      captured = gm_en && magnitude(f - target) < LOCK_IN * target;
      if (!captured) helper_parked = 1'b0;
      if (cp_en && !captured) begin
        v_helper = kvco_per_volt == 0.0 ? v_lock : v_lock + helper_residual / kvco_per_volt;
        vctrl += clamp(0.1 * (v_helper - vctrl), -2e-3, 2e-3);
      end
      if (cp_en) helper_residual -= helper_residual / HELPER_SETTLE;
      if (captured) begin
        vctrl += 0.1 * (v_lock - vctrl);
        phase -= SAMPLING_PULL * clamp(error, -SAMPLING_LIMIT, SAMPLING_LIMIT);
        if (cp_en && !helper_parked) phase += HELPER_PUSH;
      end
    end
  endtask

  initial forever begin
    real f;
    #(STEP_PS);
    step_count++;
    if (run) begin
      f = ring_frequency(int'(band), vctrl);
      phase += f * STEP;
      if (rstb) divider_phase += f * STEP;
    end
    if (!rstb) divider_phase = 0.0;
    div = rstb && (divider_phase / real'(n) - $floor(divider_phase / real'(n))) >= 0.5;
    if (preset && !hold) vctrl += (preset_level(vsel) - vctrl) * STEP / PRESET_TAU;
    else if (hold) vctrl += droop * STEP;
    if (step_count % STEPS_PER_REF == 0) begin
      refb = 1'b1;
      cycle++;
      reference_edge();
    end else if (step_count % STEPS_PER_REF == STEPS_PER_REF / 2) begin
      refb = 1'b0;
    end
  end

  // checks
  int    checks = 0, failures = 0;
  string case_name = "";

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  // monitor: rules that hold on every refb edge, and events of the case
  // The outputs are registered, so they follow the state of one cycle earlier (state_seen).
  int   state_seen = OFF, last_state = OFF;
  int   broken = 0;
  string broken_rules = "";
  int   visited = 0;
  int   acquire_cycle = -1, helper_off_cycle = -1, lock_cycle = -1;
  real  helper_off_error = 1.0;
  int   quad_still = 0, helper_off_still = -1;
  logic quad_seen = 1'b0;
  logic [4:0] frozen_band, frozen_n;
  logic [2:0] frozen_gm;
  logic last_div = 1'b0;
  bit   standby_seen = 1'b0;

  function automatic void rule(bit ok, string what);
    if (!ok) begin
      if (broken < 5) begin
        $display("  rule broken at cycle %0d: %s", cycle, what);
        broken_rules = {broken_rules, " ", what};
      end
      broken++;
    end
  endfunction

  always @(posedge refb) if (rst_n) begin
    state_seen = last_state;
    last_state = int'(dut.state);
    quad_still = quad == quad_seen ? quad_still + 1 : 0;
    quad_seen = quad;
    visited |= 1 << state_seen;
    rule(en, "en high out of reset");
    rule(pre_en == preset, "pre_en follows preset");
    rule(!(hold && preset), "hold and preset apart");
    rule(run == rstb, "run and rstb on one edge");
    rule(!(locked && cp_en), "helper off in lock");
    rule(!cp_en || gm_en, "helper only with gm on");
    if (state_seen == STANDBY) begin
      // Entered from Acquire, the gm code falls from the boost to the calibrated code on the
      // entry edge, with the gm already off, so its frozen value is taken in standby.
      if (!standby_seen) frozen_gm = gm;
      standby_seen = 1'b1;
      rule(!run && !rstb && hold && !preset && !samp_en && !gm_en && !cp_en && !pre_en,
           "standby controls");
      rule(band == frozen_band && gm == frozen_gm && n == frozen_n, "codes frozen in standby");
      rule(!div, "divider held in standby");
    end else begin
      standby_seen = 1'b0;
      frozen_band = band;
      frozen_gm = gm;
      frozen_n = n;
    end
    if (state_seen == WAKE) rule(!cp_en, "helper off through wake");
    if (state_seen == ACQUIRE) rule(gm == 3'd7, "gm at code 7 through acquire");
    if (state_seen == ACQUIRE && acquire_cycle < 0) acquire_cycle = cycle;
    if (state_seen == ACQUIRE && !cp_en && helper_off_cycle < 0 && acquire_cycle >= 0) begin
      helper_off_cycle = cycle;
      helper_off_still = quad_still;
      helper_off_error = (ring_frequency(int'(band), vctrl) - real'(n) * F_REF) / (real'(n) * F_REF);
    end
    if (locked && lock_cycle < 0) lock_cycle = cycle;
  end

  // case control
  task automatic start_case(string name);
    case_name = name;
    broken = 0;
    broken_rules = "";
    visited = 0;
    acquire_cycle = -1;
    helper_off_cycle = -1;
    helper_off_still = -1;
    lock_cycle = -1;
    helper_off_error = 1.0;
    worst_count_residual = 0.0;
  endtask

  task automatic end_case();
    check(broken == 0, $sformatf("%0d rule breaks:%s", broken, broken_rules));
    check(worst_count_residual <= PRESET_SETTLED,
          $sformatf("filter %.1f mV from its preset level when a count began",
                    1e3 * worst_count_residual));
  endtask

  function automatic bit was_visited(int state);
    return ((visited >> state) & 1) != 0;
  endfunction

  task automatic default_ring();
    f_top = 6.0e9;
    f_bottom = 2.4e9;
    kvco_per_volt = -0.5;
    bend = 1.0;
    helper_start = 0.0;
    helper_residual = 0.0;
    ring_scale = 1.0;
    droop = 0.0;
    broken_band = -1;
    broken_offset = 0.0;
    quad_frozen = 1'b0;
    start_vctrl = VMID;
  endtask

  // reset with the ring table as set; N is written while the bias settles
  task automatic power_up(int n_code);
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 3'd4;
    repeat (4) @(posedge refb);
    vctrl = start_vctrl;
    phase = 0.37;
    last_state = OFF;
    @(negedge refb);
    rst_n = 1'b1;
    release_cycle = cycle;
    repeat (3) @(posedge refb);
    write_register(3'd1, 8'(n_code));
  endtask

  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge refb);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge refb);
    reg_we = 1'b0;
    reg_addr = 3'd4;
  endtask

  task automatic read_register(logic [2:0] address, output logic [7:0] data);
    @(negedge refb);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = 3'd4;
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge refb);
  endtask

  task automatic wait_locked(int limit, output bit ok);
    int waited = 0;
    while (!locked && waited < limit) begin
      @(posedge refb);
      waited++;
    end
    ok = locked;
  endtask

  task automatic wait_state(int state, int limit, output bit ok);
    int waited = 0;
    while (int'(dut.state) != state && waited < limit) begin
      @(posedge refb);
      waited++;
    end
    ok = int'(dut.state) == state;
  endtask

  // expected results
  function automatic int best_band(int n_code);
    int best = 0;
    real target = real'(n_code) * F_REF;
    for (int code = 1; code < 32; code++)
      if (magnitude(band_frequency(code) - target) < magnitude(band_frequency(best) - target))
        best = code;
    return best;
  endfunction

  // The search reads its count at vmid rounded down or up. A read above the target is counted
  // from vmid up, one below it up to vmid, and one of exactly the target from vlo to vhi.
  function automatic real search_count(int code, int n_code);
    return band_frequency(code) * real'(SEARCH_WINDOW) / (real'(n_code) * F_REF);
  endfunction

  function automatic bit read_can_be(int code, int n_code, int first, int second);
    int reads[2];
    reads[0] = int'($floor(search_count(code, n_code)));
    reads[1] = int'($ceil(search_count(code, n_code)));
    foreach (reads[i]) begin
      if (reads[i] > SEARCH_WINDOW && first == VSEL_MID && second == VSEL_HIGH) return 1'b1;
      if (reads[i] == SEARCH_WINDOW && first == VSEL_LOW && second == VSEL_HIGH) return 1'b1;
      if (reads[i] < SEARCH_WINDOW && first == VSEL_LOW && second == VSEL_MID) return 1'b1;
    end
    return 1'b0;
  endfunction

  // the KVCO register counts half periods of div (both edges) over one side of vmid
  function automatic real ideal_kvco_count(int code, int n_code, bit upper);
    real slope;
    slope = upper ? bend * kvco_per_volt : kvco_per_volt;
    return 2.0 * magnitude(slope) * band_frequency(code) * VSTEP / real'(n_code)
           * real'(KVCO_WINDOW) / F_REF;
  endfunction

  // the count over vlo to vhi in half the window
  function automatic real span_kvco_count(int code, int n_code);
    return (ideal_kvco_count(code, n_code, 1'b0) + ideal_kvco_count(code, n_code, 1'b1)) / 2.0;
  endfunction

  // vsel in the two Kvco windows
  function automatic bit levels_are(int first, int second);
    return kvco_levels.size() == 2 && kvco_levels[0] == first && kvco_levels[1] == second;
  endfunction

  function automatic string levels_seen();
    string text = "";
    foreach (kvco_levels[i]) text = {text, $sformatf(" %0d", kvco_levels[i])};
    return text;
  endfunction

  // the code of a chord alone, as if the curve did not bend
  function automatic int chord_gm(int half_periods);
    int code;
    if (half_periods <= 0) return 7;
    code = int'($floor(2.0 * real'(GM_TARGET) / real'(half_periods) + 0.5));
    return code < 1 ? 1 : code > 7 ? 7 : code;
  endfunction

  // The slope at the lock is the chord bent by KVCO_BEND / 4 of itself across a half span, and
  // by twice that across the whole span, about where the lower window puts the lock.
  function automatic int expected_gm(int half_periods, int excess, bit full);
    real bend_part, slope;
    int code;
    bend_part = real'(KVCO_BEND) / 4.0 * (full ? 2.0 : 1.0);
    slope = real'(half_periods) + bend_part * (real'(excess) - real'(half_periods) / 2.0);
    if (slope <= 0.0) return 7;
    code = int'($floor(2.0 * real'(GM_TARGET) / slope + 0.5));
    return code < 1 ? 1 : code > 7 ? 7 : code;
  endfunction

  // half periods of div above the target in the lower Kvco window
  function automatic real ideal_kvco_excess(int code, int n_code, bit upper, bit full);
    real level;
    int cycles;
    level = upper && !full ? VMID : VMID - VSTEP;
    cycles = full ? KVCO_WINDOW / 2 : KVCO_WINDOW;
    return 2.0 * real'(cycles) * (ring_frequency(code, level) / (real'(n_code) * F_REF) - 1.0);
  endfunction

  // a lock from reset, with every figure of the search checked
  task automatic cold_start(string name, int n_code, int lock_limit);
    bit ok, upper, full;
    int best, chosen, excess;
    real target, error_best, error_chosen, ideal, ideal_excess;
    logic [7:0] value;
    start_case(name);
    power_up(n_code);
    wait_locked(lock_limit, ok);
    check(ok, $sformatf("locked within %0d cycles", lock_limit));
    target = real'(n_code) * F_REF;
    best = best_band(n_code);
    chosen = int'(band);
    error_best = magnitude(band_frequency(best) - target) / target;
    error_chosen = magnitude(band_frequency(chosen) - target) / target;
    check(error_chosen <= error_best + 1.0 / SEARCH_WINDOW,
          $sformatf("band %0d (%.2f %%) against best %0d (%.2f %%)", chosen, 100 * error_chosen,
                    best, 100 * error_best));
    check(was_visited(SEARCH) && was_visited(NEIGHBOUR) && was_visited(KVCO)
          && was_visited(PRESET) && was_visited(ACQUIRE), "search, neighbour, Kvco, acquire in turn");
    check(n == 5'(n_code), "n output follows N");
    upper = levels_are(VSEL_MID, VSEL_HIGH);
    full = levels_are(VSEL_LOW, VSEL_HIGH);
    check(upper || full || levels_are(VSEL_LOW, VSEL_MID),
          $sformatf("Kvco counted at vsel%s", levels_seen()));
    check(kvco_levels.size() == 2 && read_can_be(chosen, n_code, kvco_levels[0], kvco_levels[1]),
          $sformatf("band %0d, %.2f counts at vmid, counted at vsel%s", chosen,
                    search_count(chosen, n_code), levels_seen()));
    read_register(3'd5, value);
    ideal = full ? span_kvco_count(chosen, n_code) : ideal_kvco_count(chosen, n_code, upper);
    check(magnitude(real'(value) - ideal) <= 0.1 * ideal,
          $sformatf("Kvco count %0d against %.1f", value, ideal));
    excess = int'(dut.first_edges) - (full ? KVCO_WINDOW : 2 * KVCO_WINDOW);
    ideal_excess = ideal_kvco_excess(chosen, n_code, upper, full);
    check(magnitude(real'(excess) - ideal_excess) <= 0.1 * ideal + 2.0,
          $sformatf("lower Kvco window %0d half periods above the target against %.1f", excess,
                    ideal_excess));
    check(int'(gm) == expected_gm(int'(value), excess, full),
          $sformatf("gm %0d from count %0d and excess %0d at N %0d", gm, value, excess, n_code));
    check(acquire_cycle > 0 && helper_off_cycle > 0 && lock_cycle > 0
          && helper_off_cycle >= acquire_cycle + 2 * SEARCH_WINDOW
          && helper_off_still >= QUAD_QUIET && lock_cycle >= helper_off_cycle + QUAD_QUIET,
          $sformatf("helper off after two windows and %0d quiet cycles, lock %0d quiet cycles later (acquire %0d, off %0d after %0d quiet, lock %0d)",
                    QUAD_QUIET, QUAD_QUIET, acquire_cycle, helper_off_cycle, helper_off_still,
                    lock_cycle));
    check(magnitude(helper_off_error) < 1.5 / SEARCH_WINDOW,
          $sformatf("count matched when the helper went off (%.3f %%)", 100 * helper_off_error));
    $display("%s: band %0d (best %0d), Kvco count %0d (ideal %.1f), gm %0d, lock %.2f us after reset (helper off %0d cycles after acquire)",
             name, chosen, best, dut.kvco_count, ideal, gm,
             real'(lock_cycle - release_cycle) / (F_REF * 1e-6), helper_off_cycle - acquire_cycle);
    read_register(3'd4, value);
    check(value == 8'h61, $sformatf("status %02h in lock", value));
    wait_cycles(600);
    check(locked && !cal_fail && !wake_fail, "lock held for 600 cycles");
    check(!cp_en && gm_en && run && rstb && samp_en && !preset && !hold && !pre_en,
          "controls in lock");
    end_case();
  endtask

  task automatic lock_at(int n_code);
    bit ok;
    power_up(n_code);
    wait_locked(3500, ok);
    check(ok, "locked before the case");
    visited = 0;
    acquire_cycle = -1;
    helper_off_cycle = -1;
    lock_cycle = -1;
  endtask

  // ring scale that puts the target a given share of a band step below band code
  function automatic real scale_between(int code, real share, int n_code);
    real ratio, upper;
    ratio = (f_bottom / f_top) ** (1.0 / 31.0);
    upper = f_top * ((f_bottom / f_top) ** (real'(code) / 31.0));
    return real'(n_code) * F_REF / (upper * (1.0 - share * (1.0 - ratio)));
  endfunction

  // ring scale that puts band code offset above the target at vmid
  function automatic real scale_for(int code, real offset, int n_code);
    return real'(n_code) * F_REF * (1.0 + offset)
           / (f_top * ((f_bottom / f_top) ** (real'(code) / 31.0)));
  endfunction

  // A cold start on a bent ring, where the counted span sets the gm code. The case is also
  // checked to give another code over the other spans, so that it tells the rules apart.
  task automatic kvco_side(string name, int code, int first, int second, int gm_expected);
    int window_cycles;
    cold_start(name, 16, 2600);
    check(band == 5'(code), $sformatf("band %0d, %0d expected", band, code));
    check(levels_are(first, second), $sformatf("Kvco counted at vsel%s, %0d %0d expected",
                                               levels_seen(), first, second));
    check(int'(gm) == gm_expected, $sformatf("gm %0d, %0d expected", gm, gm_expected));
    if (first == VSEL_LOW && second == VSEL_HIGH) begin
      check(kept_read == SEARCH_WINDOW,
            $sformatf("search read %0d, %0d expected", kept_read, SEARCH_WINDOW));
      check(chord_gm(int'($floor(ideal_kvco_count(code, 16, 1'b0) + 0.5))) != gm_expected
            && chord_gm(int'($floor(ideal_kvco_count(code, 16, 1'b1) + 0.5))) != gm_expected,
            "either half of the span gives another code");
    end else begin
      check(chord_gm(int'($floor(span_kvco_count(code, 16) + 0.5))) != gm_expected,
            "the count over vlo to vhi gives another code");
    end
    window_cycles = first == VSEL_LOW && second == VSEL_HIGH ? KVCO_WINDOW / 2 : KVCO_WINDOW;
    check(kvco_cycles.size() == 2 && kvco_cycles[0] == window_cycles
          && kvco_cycles[1] == window_cycles,
          $sformatf("Kvco windows of %0d cycles expected", window_cycles));
  endtask

  // Standby set before lock, in Preset or Acquire. The target sits halfway between two bands, so
  // the ring at vmid is 1.5 % off, outside what the sampling loop pulls in alone.
  task automatic standby_before_lock(int state, bit manual);
    bit ok;
    logic [4:0] band_parked;
    string where, bit_state;
    where = "Acquire";
    if (state == PRESET) where = "Preset";
    bit_state = "clear";
    if (manual) bit_state = "set";
    default_ring();
    ring_scale = scale_between(14, 0.5, 16);
    start_case($sformatf("standby in %s, manual %s", where, bit_state));
    if (manual) begin
      lock_at(16);
      write_register(3'd0, 8'd2);
      write_register(3'd2, 8'(band + 5'd1));
    end else begin
      power_up(16);
    end
    // early in Acquire, with the helper just on; late in Preset, with the filter at vmid
    wait_state(state, 2600, ok);
    wait_cycles(state == ACQUIRE ? 4 : 40);
    check(ok && (state != ACQUIRE || cp_en), "state reached, helper on in Acquire");
    band_parked = dut.band_code;

    // park, then wake
    write_register(3'd0, manual ? 8'd3 : 8'd1);
    wait_cycles(100);
    check(int'(dut.state) == STANDBY && hold && !run, "standby entered");
    visited = 0;
    acquire_cycle = -1;
    helper_off_cycle = -1;
    lock_cycle = -1;
    write_register(3'd0, manual ? 8'd2 : 8'd0);
    wait_locked(1500, ok);
    check(ok, "locked after the standby");
    check(!was_visited(WAKE) && !was_visited(SEARCH) && was_visited(PRESET)
          && was_visited(ACQUIRE), "preset and Acquire again, no wake and no search");
    check(acquire_cycle > 0 && helper_off_cycle >= acquire_cycle + 2 * SEARCH_WINDOW,
          "helper on for two windows of Acquire");
    check(band == band_parked, $sformatf("band %0d kept (%0d when parked)", band, band_parked));
    wait_cycles(600);
    check(locked && !wake_fail && !cal_fail, "lock held, no wake_fail or cal_fail");
    if (manual) write_register(3'd0, 8'd0);
    end_case();
  endtask

  initial begin
    bit ok;
    logic [7:0] value;
    logic [4:0] band_before;
    logic [2:0] gm_before;
    int start, wake_start, boosted;

    default_ring();

    // cold start over N and at both ends of the band range
    cold_start("cold start N=12", 12, 2600);
    start_vctrl = 0.0;
    cold_start("cold start N=12, filter discharged", 12, 2600);
    start_vctrl = VMID;
    cold_start("cold start N=16", 16, 2600);
    cold_start("cold start N=18", 18, 2600);
    default_ring();
    ring_scale = 4.5e9 / f_top;
    cold_start("4.5 GHz on band 0", 18, 2600);
    check(band <= 5'd1, $sformatf("band %0d at the top of the table", band));
    default_ring();
    ring_scale = 3.0e9 / f_bottom;
    cold_start("3.0 GHz on band 31", 12, 2600);
    check(band >= 5'd30, $sformatf("band %0d at the bottom of the table", band));

    // a helper that leaves the ring off by more than the sampling loop pulls in
    default_ring();
    helper_start = 0.012;
    cold_start("helper residual 1.2 % fast", 16, 2600);
    default_ring();
    helper_start = -0.012;
    cold_start("helper residual 1.2 % slow", 16, 2600);

    // Kvco count at N = 12 over the table
    default_ring();
    ring_scale = 0.8;
    cold_start("Kvco count N=12, slow ring", 12, 2600);
    default_ring();
    ring_scale = 1.2;
    cold_start("Kvco count N=12, fast ring", 12, 2600);
    for (int i = 0; i < 6; i++) begin
      default_ring();
      kvco_per_volt = -2.0e9 / 3.0e9;
      ring_scale = 0.95 + 0.02 * i;
      cold_start($sformatf("Kvco count N=12, 2 GHz/V, ring scale %.2f", ring_scale), 12, 2600);
    end

    // neighbour check on a table with 4.4 % steps
    default_ring();
    f_top = 7.5e9;
    f_bottom = 2.0e9;
    ring_scale = scale_between(10, 0.75, 16);
    cold_start("neighbour closer", 16, 2600);
    check(band == 5'd11, $sformatf("band %0d, neighbour 11 expected", band));
    ring_scale = scale_between(10, 0.25, 16);
    cold_start("search result closer", 16, 2600);
    check(band == 5'd10, $sformatf("band %0d, search result 10 expected", band));

    // Kvco counted on the side of the lock, on a ring twice as steep above vmid as below. The
    // bands are 7 % apart, so the kept band runs a clear 2 % fast or slow at vmid. The slow
    // band locks in the lowest fifth of its span, where the bend takes its code from 4 to 5.
    default_ring();
    f_top = 12.0e9;
    f_bottom = 1.2e9;
    bend = 2.0;
    ring_scale = scale_for(15, 0.02, 16);
    kvco_side("fast band, Kvco from vmid up", 15, VSEL_MID, VSEL_HIGH, 2);
    ring_scale = scale_for(15, -0.02, 16);
    kvco_side("slow band, Kvco up to vmid", 15, VSEL_LOW, VSEL_MID, 5);
    ring_scale = scale_for(15, 0.0, 16);
    kvco_side("band on target, Kvco from vlo to vhi", 15, VSEL_LOW, VSEL_HIGH, 3);

    // A ring that is flat above vmid fails on a fast band, though it tunes below vmid.
    bend = 0.0;
    ring_scale = scale_for(15, 0.02, 16);
    start_case("fast band flat above vmid");
    power_up(16);
    wait_state(FAIL, 2500, ok);
    wait_cycles(2);
    check(ok && cal_fail, "cal_fail from the count above vmid");
    check(!was_visited(ACQUIRE), "no acquire without a Kvco count");
    check(levels_are(VSEL_MID, VSEL_HIGH), $sformatf("Kvco counted at vsel%s", levels_seen()));
    read_register(3'd5, value);
    check(value <= 8'(KVCO_FLOOR), $sformatf("Kvco count %0d", value));
    end_case();

    // loss of lock on a slip seen by quad alone
    default_ring();
    start_case("slip");
    lock_at(16);
    phase += 0.5;
    wait_cycles(6);
    check(!locked, "slip ends lock");
    check(int'(dut.state) == SEARCH || int'(dut.state) == NEIGHBOUR, "slip starts band search");
    acquire_cycle = -1;
    helper_off_cycle = -1;
    wait_state(ACQUIRE, 2600, ok);
    wait_cycles(2);
    check(ok && cp_en, "helper on again after the slip");
    wait_locked(2600, ok);
    check(ok, "relocked after the slip");
    end_case();

    // loss of lock on the count alone, with quad held
    start_case("count error");
    lock_at(16);
    quad_frozen = 1'b1;
    vctrl += 0.08;
    wait_cycles(2 * SEARCH_WINDOW + 6);
    check(!locked, "count error ends lock");
    check(was_visited(SEARCH), "count error starts band search");
    quad_frozen = 1'b0;
    wait_locked(3000, ok);
    check(ok, "relocked after the count error");
    end_case();

    // N written in lock
    start_case("N 16 to 12 in lock");
    lock_at(16);
    write_register(3'd1, 8'd12);
    wait_cycles(3);
    check(!locked && int'(dut.state) == SEARCH, "N write starts band search");
    lock_cycle = -1;
    wait_locked(3000, ok);
    check(ok && n == 5'd12, "locked at N 12");
    check(magnitude(band_frequency(int'(band)) - 3.0e9) / 3.0e9
          <= magnitude(band_frequency(best_band(12)) - 3.0e9) / 3.0e9 + 1.0 / SEARCH_WINDOW,
          $sformatf("band %0d for N 12", band));
    end_case();

    // Acquire times out on a band that cannot lock, then the neighbour locks
    // The band is broken once the search has chosen it: closed, it runs 5 % fast.
    default_ring();
    broken_offset = 0.05;
    start_case("timeout, neighbour band");
    power_up(16);
    wait_state(ACQUIRE, 2600, ok);
    check(ok, "acquire reached");
    broken_band = int'(band);
    start = cycle;
    wait_state(PRESET, 1100, ok);
    check(ok && cycle - start >= 990 && cycle - start <= 1010,
          $sformatf("acquire timed out after %0d cycles", cycle - start));
    wait_cycles(2);
    check(int'(band) == broken_band + 1 || int'(band) == broken_band - 1,
          $sformatf("neighbour band %0d tried", band));
    wait_locked(1500, ok);
    check(ok && !cal_fail, "locked on the neighbour band");
    end_case();

    // a calibration that cannot succeed: no band reaches the target
    default_ring();
    ring_scale = 0.5;
    start_case("no band reaches the target");
    power_up(16);
    wait_state(FAIL, 5000, ok);
    wait_cycles(2);
    check(ok && cal_fail, "cal_fail raised");
    check(was_visited(ACQUIRE) && was_visited(PRESET), "acquire tried before cal_fail");
    wait_cycles(2);
    check(!run && !rstb && !cp_en && !gm_en && preset && pre_en && !locked && !hold,
          "controls in the failed state");
    wait_cycles(2000);
    check(int'(dut.state) == FAIL && cal_fail, "failed state held");
    read_register(3'd4, value);
    check(value == 8'h92, $sformatf("status %02h after cal_fail", value));
    ring_scale = 1.0;
    write_register(3'd1, 8'd16);
    wait_cycles(3);
    check(!cal_fail, "N write clears cal_fail");
    wait_locked(3000, ok);
    check(ok, "locked after the ring is mended");
    end_case();

    // a ring that does not tune fails at the Kvco count
    default_ring();
    kvco_per_volt = 0.0;
    start_case("ring that does not tune");
    power_up(16);
    wait_state(FAIL, 2500, ok);
    wait_cycles(2);
    check(ok && cal_fail, "cal_fail from a zero Kvco count");
    check(!was_visited(ACQUIRE), "no acquire without a Kvco count");
    read_register(3'd5, value);
    check(value <= 8'(KVCO_FLOOR), $sformatf("Kvco count %0d", value));
    end_case();

    default_ring();
    kvco_per_volt = 0.5;
    start_case("ring tuning the wrong way");
    power_up(16);
    wait_state(FAIL, 2500, ok);
    wait_cycles(2);
    check(ok && cal_fail, "cal_fail from a negative Kvco count");
    end_case();

    // standby and wake
    default_ring();
    droop = 10.0;
    start_case("standby and wake");
    lock_at(16);
    band_before = band;
    gm_before = gm;
    write_register(3'd0, 8'd1);
    wait_cycles(3);
    check(!run && !rstb && hold && !samp_en && !gm_en && !cp_en && !pre_en && !preset && en,
          "standby controls");
    check(!locked, "locked low in standby");
    wait_cycles(500);
    check(band == band_before && gm == gm_before && n == 5'd16, "codes kept through standby");
    @(negedge refb);
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
    reg_we = 1'b1;
    @(posedge refb);
    @(posedge refb);
    check(!run && !rstb, "ring held until the wake edge");
    @(negedge refb);
    reg_we = 1'b0;
    reg_addr = 3'd4;
    @(posedge refb);
    wake_start = cycle;
    #1;
    check(run && rstb, "run and rstb released on one edge");
    boosted = 0;
    while (gm == 3'd7 && cycle - wake_start < 40) begin
      boosted++;
      @(posedge refb);
      #1;
    end
    check(boosted == 25, $sformatf("gm at code 7 for %0d cycles", boosted));
    check(gm == gm_before, "calibrated gm after the wake gear");
    wait_locked(500, ok);
    check(ok && cycle - wake_start <= 500, $sformatf("relocked %0d cycles after wake",
                                                      cycle - wake_start));
    check(!was_visited(SEARCH) && was_visited(WAKE) && !wake_fail, "relock without a search");
    check(band == band_before, "band kept through wake");
    end_case();

    // a wake that cannot relock falls back to band search
    start_case("failed wake");
    lock_at(16);
    write_register(3'd0, 8'd1);
    wait_cycles(100);
    vctrl -= 0.06;
    write_register(3'd0, 8'd0);
    wake_start = cycle;
    wait_state(SEARCH, 600, ok);
    start = cycle;
    wait_cycles(2);
    check(ok && wake_fail, "wake_fail and band search");
    check(start - wake_start >= 495 && cycle - wake_start <= 505,
          $sformatf("wake given up after %0d cycles", start - wake_start));
    wait_locked(3000, ok);
    check(ok && wake_fail, "locked again with wake_fail kept");
    write_register(3'd0, 8'd1);
    wait_cycles(3);
    check(!wake_fail, "wake_fail cleared by the next standby");
    write_register(3'd0, 8'd0);
    wait_locked(500, ok);
    check(ok, "next wake locks");
    end_case();

    // standby during the search resumes with a search
    start_case("standby during search");
    power_up(16);
    wait_state(KVCO, 1000, ok);
    write_register(3'd0, 8'd1);
    wait_cycles(50);
    write_register(3'd0, 8'd0);
    wait_cycles(3);
    check(int'(dut.state) == SEARCH, "uncalibrated wake goes to band search");
    wait_locked(3000, ok);
    check(ok, "locked after the interrupted search");
    end_case();

    // standby before lock
    standby_before_lock(PRESET, 1'b0);
    standby_before_lock(ACQUIRE, 1'b0);
    standby_before_lock(PRESET, 1'b1);
    standby_before_lock(ACQUIRE, 1'b1);
    default_ring();

    // A standby entered in Wake is not one entered in lock: the wake below cannot relock, so a
    // second wake from the same vctrl would fail as well.
    start_case("standby in Wake");
    lock_at(16);
    band_before = band;
    write_register(3'd0, 8'd1);
    wait_cycles(100);
    vctrl -= 0.06;
    write_register(3'd0, 8'd0);
    wait_state(WAKE, 10, ok);
    wait_cycles(100);
    check(ok && int'(dut.state) == WAKE, "in Wake before the second standby");
    write_register(3'd0, 8'd1);
    wait_cycles(50);
    visited = 0;
    acquire_cycle = -1;
    helper_off_cycle = -1;
    lock_cycle = -1;
    write_register(3'd0, 8'd0);
    wait_locked(1500, ok);
    check(ok && !wake_fail && band == band_before, "locked on the same band without wake_fail");
    check(!was_visited(WAKE) && !was_visited(SEARCH) && was_visited(ACQUIRE),
          "preset and Acquire after the second standby");
    end_case();

    // The first count of a search waits for the preset. The ring is moved so that the loop
    // holds the same frequency at the top of the tuning range, as after a drift in lock.
    start_case("search from vctrl 0.45 V");
    lock_at(16);
    ring_scale *= (1.0 + kvco_per_volt * (vctrl - VMID)) / (1.0 + kvco_per_volt * 0.15);
    vctrl = VMID + 0.15;
    wait_cycles(200);
    check(locked, "lock held at 0.45 V");
    worst_count_residual = 0.0;
    write_register(3'd1, 8'd16);
    wait_cycles(3);
    check(!locked && int'(dut.state) == SEARCH, "N write starts band search");
    wait_locked(3000, ok);
    check(ok, "locked after the search");
    check(magnitude(band_frequency(int'(band)) - 4.0e9) / 4.0e9
          <= magnitude(band_frequency(best_band(16)) - 4.0e9) / 4.0e9 + 1.0 / SEARCH_WINDOW,
          $sformatf("band %0d, best %0d", band, best_band(16)));
    $display("search from vctrl 0.45 V: filter %.3f mV from vmid when the first count began",
             1e3 * worst_count_residual);
    end_case();

    // band and gm writes without the manual bit
    start_case("band write, manual clear");
    lock_at(16);
    band_before = band;
    write_register(3'd2, 8'(band_before + 5'd2));
    wait_cycles(3);
    check(int'(dut.state) == SEARCH, "band write starts band search");
    wait_locked(3000, ok);
    check(ok && band == band_before, $sformatf("search owns the band (%0d, was %0d)", band,
                                               band_before));
    end_case();

    start_case("gm write, manual clear");
    lock_at(16);
    write_register(3'd3, 8'd2);
    wait_cycles(3);
    check(gm == 3'd2 && locked, "gm applied in lock");
    read_register(3'd3, value);
    check(value == 8'd2, "GM reads back");
    end_case();

    // band and gm writes with the manual bit
    start_case("band write, manual set");
    lock_at(16);
    band_before = band;
    gm_before = gm;
    write_register(3'd0, 8'd2);
    write_register(3'd2, 8'(band_before + 5'd1));
    wait_cycles(3);
    check(band == band_before + 5'd1 && preset && pre_en, "written band kept, filter preset");
    wait_locked(1500, ok);
    check(ok && band == band_before + 5'd1 && gm == gm_before, "locked on the written band");
    check(!was_visited(SEARCH) && !was_visited(KVCO) && was_visited(ACQUIRE),
          "straight to acquire");
    end_case();

    start_case("gm write, manual set");
    write_register(3'd3, 8'd6);
    wait_cycles(3);
    check(gm == 3'd6 && int'(dut.state) == PRESET, "written gm kept, filter preset");
    wait_locked(1500, ok);
    check(ok && gm == 3'd6, "locked with the written gm");
    check(!was_visited(SEARCH) && !was_visited(KVCO), "no search");
    end_case();

    start_case("N write, manual set");
    write_register(3'd1, 8'd14);
    wait_cycles(3);
    check(int'(dut.state) == SEARCH, "N write searches with manual set");
    wait_locked(3000, ok);
    check(ok && n == 5'd14, "locked at N 14");
    write_register(3'd0, 8'd0);
    end_case();

    // bad register values: ignored, err set until the next good write
    start_case("bad values");
    lock_at(16);
    band_before = band;
    gm_before = gm;
    for (int i = 0; i < 4; i++) begin
      int bad_n;
      bad_n = i == 0 ? 11 : i == 1 ? 19 : i == 2 ? 0 : 255;
      write_register(3'd1, 8'(bad_n));
      read_register(3'd1, value);
      check(value == 8'd16 && n == 5'd16, $sformatf("N %0d ignored", bad_n));
      read_register(3'd4, value);
      check(value[3] && locked, $sformatf("err set and lock kept after N %0d", bad_n));
    end
    write_register(3'd0, 8'd0);
    read_register(3'd4, value);
    check(!value[3], "good write clears err");
    for (int i = 0; i < 2; i++) begin
      int bad_band;
      bad_band = i == 0 ? 32 : 255;
      write_register(3'd2, 8'(bad_band));
      read_register(3'd2, value);
      check(value == 8'(band_before) && band == band_before,
            $sformatf("band %0d ignored", bad_band));
      read_register(3'd4, value);
      check(value[3] && locked && int'(dut.state) == LOCKED,
            $sformatf("err set, no search after band %0d", bad_band));
    end
    for (int i = 0; i < 3; i++) begin
      int bad_gm;
      bad_gm = i == 0 ? 0 : i == 1 ? 8 : 255;
      write_register(3'd3, 8'(bad_gm));
      read_register(3'd3, value);
      check(value == 8'(gm_before) && gm == gm_before, $sformatf("gm %0d ignored", bad_gm));
      read_register(3'd4, value);
      check(value[3] && locked, $sformatf("err set after gm %0d", bad_gm));
    end
    for (int address = 4; address < 8; address++) begin
      write_register(3'(address), 8'h55);
      read_register(3'd4, value);
      check(value[3] && locked, $sformatf("write to read-only address %0d refused", address));
    end
    write_register(3'd0, 8'hfc);
    read_register(3'd0, value);
    check(value == 8'd0, "CTRL keeps only standby and manual");
    read_register(3'd4, value);
    check(!value[3] && locked, "CTRL write with spare bits is good");
    write_register(3'd0, 8'd1);
    wait_cycles(3);
    write_register(3'd1, 8'd14);
    write_register(3'd2, 8'd3);
    write_register(3'd3, 8'd1);
    read_register(3'd4, value);
    check(value[3], "code writes in standby refused");
    check(n == 5'd16 && band == band_before && gm == gm_before, "codes unchanged in standby");
    write_register(3'd0, 8'd0);
    wait_locked(500, ok);
    check(ok, "wake after refused writes");
    end_case();

    // register readback and lead, quad
    start_case("register readback");
    read_register(3'd1, value);
    check(value == 8'd16, "N reads back");
    read_register(3'd2, value);
    check(value == 8'(band), "BAND reads the band in use");
    read_register(3'd3, value);
    check(value == 8'(gm), "GM reads the code in use");
    quad_frozen = 1'b1;
    quad = 1'b1;
    wait_cycles(4);
    read_register(3'd6, value);
    check(value[1], "quad readable");
    quad = 1'b0;
    wait_cycles(4);
    quad_frozen = 1'b0;
    read_register(3'd7, value);
    check(value == 8'd0, "unused address reads zero");
    wait_locked(3000, ok);
    check(ok, "relocked after the forced quad change");
    end_case();

    // reset in lock
    start_case("reset in lock");
    @(negedge refb);
    rst_n = 1'b0;
    #1;
    check(!en, "en low at once in reset");
    @(posedge refb);
    #1;
    check(!run && !rstb && !cp_en && !gm_en && !locked && !preset && !pre_en && !hold
          && band == 5'd16 && gm == 3'd4 && n == 5'd16, "controls in reset");
    @(negedge refb);
    rst_n = 1'b1;
    #1;
    check(en, "en high with rst_n");
    wait_cycles(1);
    #1;
    check(!run && int'(dut.state) == OFF, "held off for one more edge");
    wait_cycles(3);
    check(preset && pre_en && !run, "filter preset while the bias settles");
    wait_cycles(55);
    check(run && rstb && int'(dut.state) == SEARCH, "band search after the bias wait");
    end_case();

    $display("logic bench: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
