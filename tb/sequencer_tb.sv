`timescale 1ns / 1ps

// Self-checking testbench of the sequencer, run inside the real-number column model
module sequencer_tb;

  localparam real PERIOD       = 20.0;
  localparam real LSB          = 1.0 / 1024;
  localparam int  CYCLES       = 128;
  localparam int  CASES        = 31;
  localparam int  COMMON_MODES = 3;
  localparam int  OVERDRIVES   = 6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vin = 1.5;
  logic       cmp, az, ms, mr, fbsw, sadc1, sadc2, valid;
  logic [6:0] tap;
  logic [9:0] code;

  adc_model column (.*);

  always #(PERIOD / 2) clk = !clk;

  function automatic logic [5:0] gray(input int n);
    logic [5:0] b;
    b = n[5:0];
    return b ^ (b >> 1);
  endfunction

  // Column setup
  // The input x and the early trips are in LSB. The coarse early trip is the comparator's
  // offset, which acts in the fine phase too, so we move the fine levels by the difference and
  // the fine phase then trips early by early_fine alone.
  task automatic set_column(input real x_in, input real early_coarse_in, input real early_fine_in,
                            input real release_s);
    real shift;
    column.use_ideal_parameters();
    for (int k = 0; k < COMMON_MODES; k++) column.comparator_offset_v[k] = early_coarse_in * LSB;
    shift = (early_coarse_in - early_fine_in) * LSB / column.gamma;
    for (int j = 0; j < 64; j++) column.fine_level_v[j] += shift;
    if (release_s > 0.0)
      slow_release(release_overdrive(x_in, early_coarse_in, early_fine_in), release_s);
    vin = 1.0 + x_in * LSB;
  endtask

  // Overdrive of the release when SADC2 closes on fine level 0, in volts
  function automatic real release_overdrive(input real x_in, input real early_coarse_in,
                                            input real early_fine_in);
    return (x_in - 32.0 * (expected_d1(x_in, early_coarse_in) + 1) + 47 - early_fine_in) * LSB;
  endfunction

  // Slow release
  // Only the delay at the last overdrive of the fine table (the one that applies once SADC2 has
  // closed) is raised, so that the release at SADC2 takes release_s while trips of up to a few mV
  // keep the ideal delay. Beyond the last point the model extends the log-log line of the last
  // segment, which we solve for here.
  task automatic slow_release(input real overdrive_v, input real release_s);
    real low_v, high_v, low_s;
    low_v  = column.comparator_overdrive_v[OVERDRIVES-2];
    high_v = column.comparator_overdrive_v[OVERDRIVES-1];
    if (overdrive_v <= high_v) $fatal(1, "slow release: overdrive %g V is inside the table", overdrive_v);
    for (int k = 0; k < COMMON_MODES; k++) begin
      low_s = column.comparator_fine_delay_s[k*OVERDRIVES + OVERDRIVES - 2];
      column.comparator_fine_delay_s[k*OVERDRIVES + OVERDRIVES - 1] =
          low_s * $exp($ln(release_s / low_s) * $ln(high_v / low_v) / $ln(overdrive_v / low_v));
    end
  endtask

  // Expected results
  function automatic int expected_d1(input real x_in, input real early_in);
    for (int i = 0; i < 32; i++)
      if (32.0 * (i + 1) > x_in - early_in) return i;
    return 31;
  endfunction

  function automatic int expected_d2(input real x_in, input real early_in, input int d1_in);
    for (int j = 0; j < 64; j++)
      if (32.0 * (d1_in + 1) + j - 47 > x_in - early_in) return j;
    return 63;
  endfunction

  function automatic int clamp_code(input int raw);
    if (raw < 0) return 0;
    if (raw > 1023) return 1023;
    return raw;
  endfunction

  function automatic logic [6:0] expected_tap(input int c);
    if (c < 16) return {1'b0, gray(14)};
    if (c < 24) return {1'b0, gray(63)};
    if (c < 56) return {1'b0, gray(c - 24)};
    if (c < 64) return {1'b1, gray(0)};
    return {1'b1, gray(c - 64)};
  endfunction

  // Bookkeeping
  int failures = 0;
  int reset_unknowns = 0;
  int phase_errors = 0;
  int overlap_errors = 0;
  int fbsw_errors = 0;
  int checked_edges = 0;
  int valid_pulses = 0;
  int conversions = 0;
  int fbsw_toggles = 0;
  int overlap_events = 0;

  always @(posedge valid) valid_pulses++;
  always @(fbsw) if (rst_n) fbsw_toggles++;
  always @(sadc1 or sadc2 or fbsw)
    if ((sadc1 === 1'b1 || fbsw === 1'b1) && sadc2 === 1'b1) overlap_events++;

  task automatic report(input bit pass, input string name, input string values);
    if (pass) $display("PASS %s %s", name, values);
    else begin
      $display("FAIL %s %s", name, values);
      failures++;
    end
  endtask

  function automatic int unknown_bits();
    logic [23:0] outputs;
    int count;
    outputs = {az, ms, mr, fbsw, sadc1, sadc2, tap, code, valid};
    count = 0;
    for (int i = 0; i < 24; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  // One check of every output, 1 ns after a clock edge
  task automatic check_half(input int c, input int h, input int open_edge,
                            input logic valid_expected, input logic [9:0] code_expected,
                            inout int errors, inout int fbsw_bad);
    logic az_e, ms_e, mr_e, fbsw_e, sadc1_e, sadc2_e;
    az_e    = (c == 0 && h == 1) || (c >= 1 && c <= 14) || (c == 15 && h == 0);
    ms_e    = c >= 1 && c <= 15;
    mr_e    = c >= 17;
    sadc1_e = (c == 0 && h == 1) || (c >= 1 && c <= 59);
    sadc2_e = c >= 61;
    fbsw_e  = (c == 0 && h == 1) || (c >= 1 && c < open_edge);
    checked_edges++;
    if (unknown_bits() != 0) errors++;
    if (az !== az_e || ms !== ms_e || mr !== mr_e || sadc1 !== sadc1_e || sadc2 !== sadc2_e
        || tap !== expected_tap(c) || valid !== (c == 0 && valid_expected)
        || code !== code_expected) begin
      errors++;
      if (errors <= 5)
        $display("  mismatch cycle=%0d half=%0d az=%b ms=%b mr=%b sadc1=%b sadc2=%b tap=%b valid=%b code=%0d",
                 c, h, az, ms, mr, sadc1, sadc2, tap, valid, code);
    end
    if (fbsw !== fbsw_e) fbsw_bad++;
    if ((sadc1 === 1'b1 || fbsw === 1'b1) && sadc2 === 1'b1) overlap_errors++;
  endtask

  function automatic string half_edge(input int halves);
    if (halves < 0) return "none";
    if (halves % 2 == 0) return $sformatf("%0d", halves / 2);
    return $sformatf("%0d.5", halves / 2);
  endfunction

  // One conversion, entered 1 ns after edge 0 and left 1 ns after edge 128. The column is set
  // up at edge 1, when MS starts tracking. With abort_cycle >= 0 it returns 1 ns after that
  // edge instead. With probe_edge >= 0 the case also needs CMP at probe_cmp on that edge, the
  // condition that it was built to test.
  logic [9:0] last_code = '0;
  logic       last_valid = 1'b0;
  logic       cmp_seen[CYCLES];

  task automatic convert(input string name, input real x_in, input real early_coarse_in,
                         input real early_fine_in, input int code_wanted,
                         input int abort_cycle = -1, input real release_s = 0.0,
                         input int probe_edge = -1, input logic probe_cmp = 1'b0);
    int d1_e, d2_e, code_e, open_edge, errors, fbsw_bad, toggles_before, opened;
    bit was_closed, probe_ok;
    string values;
    d1_e           = expected_d1(x_in, early_coarse_in);
    d2_e           = expected_d2(x_in, early_fine_in, d1_e);
    code_e         = clamp_code(32 * d1_e + d2_e - 16);
    open_edge      = 25 + d1_e;
    errors         = 0;
    fbsw_bad       = 0;
    toggles_before = fbsw_toggles;
    opened         = -1;
    was_closed     = 1'b0;

    for (int c = 0; c < CYCLES; c++) begin
      if (c > 0) begin
        @(posedge clk) #1;
        cmp_seen[c] = cmp;
        if (c == 1) set_column(x_in, early_coarse_in, early_fine_in, release_s);
        check_half(c, 0, open_edge, last_valid, last_code, errors, fbsw_bad);
        if (fbsw === 1'b1) was_closed = 1'b1;
        else if (was_closed && opened < 0) opened = 2 * c;
        if (c == abort_cycle) begin
          phase_errors += errors;
          fbsw_errors  += fbsw_bad;
          return;
        end
      end
      @(negedge clk) #1;
      check_half(c, 1, open_edge, last_valid, last_code, errors, fbsw_bad);
      if (fbsw === 1'b1) was_closed = 1'b1;
      else if (was_closed && opened < 0) opened = 2 * c + 1;
    end
    @(posedge clk) #1;
    conversions++;
    check_half(0, 0, open_edge, 1'b1, 10'(code_e), errors, fbsw_bad);
    last_code  = 10'(code_e);
    last_valid = 1'b1;

    probe_ok = probe_edge < 0 || cmp_seen[probe_edge] === probe_cmp;
    phase_errors += errors;
    fbsw_errors  += fbsw_bad;
    values = $sformatf("x=%0.1f early_coarse=%0.1f early_fine=%0.1f d1=%0d d2=%0d code=%0d",
                       x_in, early_coarse_in, early_fine_in, column.logic_block.d1,
                       column.logic_block.d2, code);
    values = {values, $sformatf(" expected_d1=%0d expected_d2=%0d expected_code=%0d",
                                d1_e, d2_e, code_e)};
    values = {values, $sformatf(" fbsw_open_edge=%s expected_fbsw_open_edge=%0d", half_edge(opened),
                                open_edge)};
    values = {values, $sformatf(" fbsw_toggles=%0d timing_errors=%0d fbsw_errors=%0d",
                                fbsw_toggles - toggles_before, errors, fbsw_bad)};
    if (release_s > 0.0)
      values = {values, $sformatf(" release_delay_ns=%0.1f", release_s * 1e9)};
    if (probe_edge >= 0)
      values = {values, $sformatf(" cmp_at_edge_%0d=%b expected_cmp=%b", probe_edge,
                                  cmp_seen[probe_edge], probe_cmp)};
    report(column.logic_block.d1 == d1_e && column.logic_block.d2 == d2_e && code == code_e
           && valid === 1'b1 && (code_wanted < 0 || code == code_wanted) && errors == 0
           && fbsw_bad == 0 && opened == 2 * open_edge && fbsw_toggles - toggles_before == 2
           && probe_ok, name, values);
  endtask

  // Reset release: the sequencer starts cycle 0 on the second rising edge
  task automatic release_reset();
    @(negedge clk) #3;
    rst_n = 1'b1;
    @(posedge clk);
    @(posedge clk) #1;
    last_code  = '0;
    last_valid = 1'b0;
  endtask

  function automatic bit at_reset_values();
    return az === 1'b0 && ms === 1'b0 && mr === 1'b0 && fbsw === 1'b0 && sadc1 === 1'b0
        && sadc2 === 1'b0 && tap === {1'b0, gray(14)} && code === 10'd0 && valid === 1'b0;
  endfunction

  initial begin
    int start_unknowns, mid_unknowns, pulses_before, conversions_before;
    bit start_values, mid_values;

    $display("plan %0d cases", CASES);
    column.use_ideal_parameters();

    // Outputs at power-up reset
    #1 rst_n = 1'b0;
    #1;
    start_unknowns = unknown_bits();
    start_values   = at_reset_values();
    release_reset();

    // Codes at three points of the range
    convert("code_0", 0.3, 0.0, 0.0, 0);
    convert("code_176", 176.5, 0.0, 0.0, 176);
    convert("code_1023", 1023.5, 0.0, 0.0, 1023);

    // Every corner of D1 and D2
    convert("d1_0_d2_0", 0.5, 0.0, 20.0, -1);
    convert("d1_0_d2_16", 0.5, 0.0, 0.0, -1);
    convert("d1_0_d2_47", 31.5, 0.0, 0.0, -1);
    convert("d1_0_d2_63", 31.5, 0.0, -20.0, -1);
    convert("d1_12_d2_0", 384.5, 0.0, 20.0, -1);
    convert("d1_12_d2_16", 384.5, 0.0, 0.0, -1);
    convert("d1_12_d2_47", 415.5, 0.0, 0.0, -1);
    convert("d1_12_d2_63", 415.5, 0.0, -20.0, -1);
    convert("d1_31_d2_0", 992.5, 0.0, 20.0, -1);
    convert("d1_31_d2_16", 992.5, 0.0, 0.0, -1);
    convert("d1_31_d2_47", 1023.5, 0.0, 0.0, -1);
    convert("d1_31_d2_63", 1023.5, 0.0, -20.0, -1);

    // Early trip and out-of-range inputs
    convert("early_trip", 1.0, 3.0, 3.0, 0);
    convert("under_range", -2.0, 0.0, 0.0, 0);
    convert("below_zero", -0.5, 0.0, 0.0, 0);
    convert("over_range", 1030.0, 0.0, 0.0, 1023);

    // Window edges and the forced decision
    // A 12 LSB offset trips the comparator on the parking level already, which SYNC drops at
    // edge 24. A release from the coarse phase that takes 3.5 cycles from SADC2 leaves CMP low
    // at edge 64. Above the last coarse level, or with a comparator that trips 20 LSB late,
    // nothing trips in the coarse phase and the decision is forced at edge 56.
    convert("coarse_window_25", 10.5, 12.0, 0.0, 10, -1, 0.0, 24, 1'b0);
    convert("fine_window_65", 415.5, 0.0, 0.0, 415, -1, 3.5 * PERIOD * 1e-9, 64, 1'b0);
    convert("forced_decision_56", 1024.5, 0.0, 0.0, 1023, -1, 0.0, 56, 1'b1);
    convert("forced_late_comparator_56", 1010.5, -20.0, 0.0, 1010, -1, 0.0, 56, 1'b1);

    // Back to back across large steps, counting VALID strobes
    pulses_before      = valid_pulses;
    conversions_before = conversions;
    convert("back_to_back_1", 1023.5, 0.0, 0.0, 1023);
    convert("back_to_back_2", 0.3, 0.0, 0.0, 0);
    convert("back_to_back_3", 600.5, 0.0, 0.0, 600);
    convert("back_to_back_4", 1030.0, 0.0, 0.0, 1023);
    report(valid_pulses - pulses_before == conversions - conversions_before, "back_to_back",
           $sformatf("conversions=%0d valid_strobes=%0d", conversions - conversions_before,
                     valid_pulses - pulses_before));

    // Switch timing over every case so far
    report(phase_errors == 0 && fbsw_errors == 0 && overlap_errors == 0 && overlap_events == 0,
           "switch_timing",
           $sformatf("edges=%0d timing_errors=%0d fbsw_errors=%0d overlaps_on_edges=%0d overlap_events=%0d",
                     checked_edges, phase_errors, fbsw_errors, overlap_errors, overlap_events));

    // Reset in the fine phase, then a full conversion
    convert("reset_abort", 176.5, 0.0, 0.0, -1, 70);
    #6;
    rst_n = 1'b0;
    #1;
    mid_unknowns = unknown_bits();
    mid_values   = at_reset_values();
    repeat (3) @(posedge clk);
    release_reset();
    reset_unknowns = start_unknowns + mid_unknowns;
    report(start_unknowns == 0 && mid_unknowns == 0 && start_values && mid_values, "reset",
           $sformatf("unknown_at_start=%0d unknown_in_fine_phase=%0d values_at_start=%0d values_in_fine_phase=%0d",
                     start_unknowns, mid_unknowns, start_values, mid_values));
    convert("after_reset", 176.5, 0.0, 0.0, 176);

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog by cycle count
  initial begin
    repeat (CYCLES * 40) @(posedge clk);
    $display("FAIL watchdog cycles=%0d", CYCLES * 40);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
