`timescale 1ns / 1ps

// Reset test of the sequencer inside the column model, against unknown outputs
module reset_tb;

  localparam real PERIOD      = 20.0;
  localparam real LSB         = 1.0 / 1024;
  localparam int  CYCLES      = 128;
  localparam int  CASES       = 6;
  localparam int  HELD_CYCLES = 3;
  localparam int  START_CYCLES = 4;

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

  function automatic int unknown_bits();
    logic [23:0] outputs;
    int count;
    outputs = {az, ms, mr, fbsw, sadc1, sadc2, tap, code, valid};
    count = 0;
    for (int i = 0; i < 24; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  function automatic bit at_reset_values();
    return az === 1'b0 && ms === 1'b0 && mr === 1'b0 && fbsw === 1'b0 && sadc1 === 1'b0
        && sadc2 === 1'b0 && tap === {1'b0, gray(14)} && code === 10'd0 && valid === 1'b0;
  endfunction

  // Outputs in the first cycles of a conversion after reset, before any coarse decision
  function automatic bit at_start_values(input int c, input int h);
    logic az_e, fbsw_e, sadc1_e;
    az_e    = (c == 0 && h == 1) || (c >= 1 && c <= 14) || (c == 15 && h == 0);
    fbsw_e  = (c == 0 && h == 1) || c >= 1;
    sadc1_e = fbsw_e;
    return az === az_e && ms === (c >= 1 && c <= 15) && mr === (c >= 17) && fbsw === fbsw_e
        && sadc1 === sadc1_e && sadc2 === 1'b0 && tap === {1'b0, gray(14)} && code === 10'd0
        && valid === 1'b0;
  endfunction

  // Counts of the case under way
  int failures = 0;
  int reset_unknowns = 0;
  int unknowns, held_wrong, start_wrong, checks;

  task automatic look_held();
    checks++;
    unknowns += unknown_bits();
    if (!at_reset_values()) held_wrong++;
  endtask

  task automatic report(input bit pass, input string name, input string values);
    if (pass) $display("PASS %s %s", name, values);
    else begin
      $display("FAIL %s %s", name, values);
      failures++;
    end
  endtask

  // From 1 ns after edge 0 of a conversion to 1 ns after the given edge; the input is set at
  // edge 1, when MS starts tracking
  task automatic run_to(input int last_edge, input real x);
    for (int c = 1; c <= last_edge; c++) begin
      @(posedge clk) #1;
      if (c == 1) vin = 1.0 + x * LSB;
    end
  endtask

  // RST_N low after delay_ns, held for HELD_CYCLES and released 3 ns after a falling edge. Every
  // output is checked 1 ns after the assertion and after every clock edge until the sequencer
  // starts cycle 0, on the second rising edge after the release.
  task automatic hold_reset(input real delay_ns);
    #(delay_ns);
    rst_n = 1'b0;
    #1;
    look_held();
    repeat (2 * HELD_CYCLES) begin
      @(clk) #1;
      look_held();
    end
    @(negedge clk) #3;
    rst_n = 1'b1;
    #1;
    look_held();
    @(posedge clk) #1;
    look_held();
    @(negedge clk) #1;
    look_held();
    @(posedge clk) #1;
    look_held();
  endtask

  // The conversion after the release: the phase table over its first cycles, unknown bits on
  // every half cycle, and its code with VALID at edge 128
  task automatic recover(input real x, output bit recovered);
    int code_e;
    for (int c = 0; c < CYCLES; c++) begin
      if (c > 0) begin
        @(posedge clk) #1;
        if (c == 1) vin = 1.0 + x * LSB;
        checks++;
        unknowns += unknown_bits();
        if (c < START_CYCLES && !at_start_values(c, 0)) start_wrong++;
      end
      @(negedge clk) #1;
      checks++;
      unknowns += unknown_bits();
      if (c < START_CYCLES && !at_start_values(c, 1)) start_wrong++;
    end
    @(posedge clk) #1;
    checks++;
    unknowns += unknown_bits();
    code_e = int'($floor(x));
    recovered = valid === 1'b1 && code === 10'(code_e);
  endtask

  task automatic reset_case(input string name, input real delay_ns, input real x_next,
                            input bit condition, input string condition_text);
    bit recovered;
    unknowns    = 0;
    held_wrong  = 0;
    start_wrong = 0;
    checks      = 0;
    hold_reset(delay_ns);
    recover(x_next, recovered);
    reset_unknowns += unknowns;
    report(condition && unknowns == 0 && held_wrong == 0 && start_wrong == 0 && recovered, name,
           $sformatf("%s checks=%0d unknown_bits=%0d wrong_while_held=%0d wrong_after_release=%0d next_code=%0d expected_code=%0d",
                     condition_text, checks, unknowns, held_wrong, start_wrong, code, int'($floor(x_next))));
  endtask

  initial begin
    int unknown_before;
    bit closed, strobe;

    $display("plan %0d cases", CASES);
    column.use_ideal_parameters();

    // Power-up: every output is unknown until RST_N falls
    #1;
    unknown_before = unknown_bits();
    reset_case("reset_power_up", 0.0, 333.5, 1'b1,
               $sformatf("unknown_before_reset=%0d", unknown_before));

    // In the sampling phase, with MS tracking
    run_to(8, 512.5);
    reset_case("reset_sampling", 5.0, 176.5, ms === 1'b1, $sformatf("ms=%b", ms));

    // In the coarse phase before the trip, with FBSW still closed. The bus must hold a coarse
    // level here, because the model takes the reset's FBSW opening as a coarse decision.
    run_to(35, 800.5);
    closed = fbsw === 1'b1;
    reset_case("reset_coarse", 14.0, 600.5, closed, $sformatf("fbsw_closed=%b", closed));

    // Between the phases, SADC1 still closed and FBSW open
    run_to(58, 176.5);
    reset_case("reset_between", 5.0, 1000.5, sadc1 === 1'b1 && fbsw === 1'b0,
               $sformatf("sadc1=%b fbsw=%b", sadc1, fbsw));

    // In the fine phase, SADC2 closed
    run_to(90, 600.5);
    reset_case("reset_fine", 13.0, 0.5, sadc2 === 1'b1, $sformatf("sadc2=%b", sadc2));

    // On the VALID strobe of a whole conversion
    run_to(CYCLES, 1000.5);
    strobe = valid === 1'b1 && code === 10'd1000;
    reset_case("reset_valid", 5.0, 415.5, strobe, $sformatf("valid_strobe=%b", strobe));

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog by cycle count
  initial begin
    repeat (CYCLES * 12) @(posedge clk);
    $display("FAIL watchdog cycles=%0d", CYCLES * 12);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
