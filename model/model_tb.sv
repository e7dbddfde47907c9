`timescale 1ns / 1ps

// Records of the column model: transition levels, a sine's codes, a ramp's code histogram, or the
// comparator's input at the fine edges of given inputs, as chosen by +mode. Inputs are in LSB of
// the 1.0 to 2.0 V span.
module model_tb;

  localparam real PERIOD = 20.0;
  localparam real LSB = 1.0 / 1024;
  localparam int  FINE_FIRST_EDGE = 64;
  localparam int  LAST_EDGE = 128;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vin = 1.5;
  logic       cmp, az, ms, mr, fbsw, sadc1, sadc2, valid;
  logic [6:0] tap;
  logic [9:0] code;

  adc_model column (.*);

  always #(PERIOD / 2) clk = !clk;

  // One conversion: the input is set when MS starts tracking at edge 1, and the code is read
  // with VALID at edge 128
  int  fbsw_edge;
  real edge_input[FINE_FIRST_EDGE:LAST_EDGE];

  always @(negedge fbsw) if (rst_n) #0.001 fbsw_edge = column.logic_block.cycle;

  task automatic convert(input real x, output int code_out);
    @(posedge ms);
    vin = 1.0 + x * LSB;
    for (int edge_number = 2; edge_number <= LAST_EDGE; edge_number++) begin
      @(posedge clk);
      if (edge_number >= FINE_FIRST_EDGE) begin
        #0.1;
        edge_input[edge_number] = column.comparator_input($realtime);
      end
    end
    if (valid !== 1'b1) $fatal(1, "VALID is not high at the end of a conversion");
    #1 code_out = code;
  endtask

  // Transition level T[k], the least input that gives a code of k or more, from a scan in steps
  // of 1/4 LSB refined by bisection to 1/1024 LSB
  // wide enough for a column offset of 40 LSB either way
  localparam real SCAN_FROM = -48.0;
  localparam real SCAN_TO = 1072.0;
  localparam real SCAN_STEP = 0.25;
  localparam int  SCAN_POINTS = 4481;  // (SCAN_TO - SCAN_FROM) / SCAN_STEP + 1
  localparam int  BISECTIONS = 8;

  int scan_code[SCAN_POINTS];

  task automatic transitions(input string path);
    int  file, found, code_here;
    real low, high, middle;
    for (int i = 0; i < SCAN_POINTS; i++) begin
      convert(SCAN_FROM + i * SCAN_STEP, code_here);
      scan_code[i] = code_here;
    end
    if (scan_code[0] != 0 || scan_code[SCAN_POINTS-1] != 1023)
      $fatal(1, "the scan from %.1f to %.1f LSB gives codes %0d to %0d, not 0 to 1023", SCAN_FROM,
             SCAN_TO, scan_code[0], scan_code[SCAN_POINTS-1]);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "%s cannot be written", path);
    for (int k = 1; k < 1024; k++) begin
      found = 0;
      while (scan_code[found] < k) found++;
      low = SCAN_FROM + (found - 1) * SCAN_STEP;
      high = low + SCAN_STEP;
      for (int b = 0; b < BISECTIONS; b++) begin
        middle = 0.5 * (low + high);
        convert(middle, code_here);
        if (code_here >= k) high = middle;
        else low = middle;
      end
      $fdisplay(file, "%0d %.6f", k, 0.5 * (low + high));
    end
    $fclose(file);
  endtask

  // Coherent sine about mid-span, one code a line
  task automatic sine(input string path, input int samples, input int cycles, input real amplitude);
    int file, code_here;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "%s cannot be written", path);
    for (int n = 0; n < samples; n++) begin
      convert(512.0 + amplitude * $sin(2.0 * 3.14159265358979 * cycles * n / samples), code_here);
      $fdisplay(file, "%0d", code_here);
    end
    $fclose(file);
  endtask

  // Code histogram of a slow ramp, HITS conversions a code on average, with the noise on
  task automatic histogram(input string path, input int hits);
    int file, code_here, counts[1024];
    foreach (counts[k]) counts[k] = 0;
    for (int n = 0; n < 1026 * hits; n++) begin
      convert(-1.0 + (n + 0.5) / hits, code_here);
      counts[code_here]++;
    end
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "%s cannot be written", path);
    foreach (counts[k]) $fdisplay(file, "%0d %0d", k, counts[k]);
    $fclose(file);
  endtask

  // Given inputs, written as the conversion bench writes its records
  task automatic inputs(input string list, input string folder);
    int    file_in, summary, edges, index, code_here;
    real   x;
    file_in = $fopen(list, "r");
    if (file_in == 0) $fatal(1, "%s cannot be read", list);
    summary = $fopen({folder, "/conversion.txt"}, "w");
    edges = $fopen({folder, "/conversion_edges.txt"}, "w");
    if (summary == 0 || edges == 0) $fatal(1, "records cannot be written in %s", folder);
    index = 0;
    while ($fscanf(file_in, "%f", x) == 1) begin
      convert(x, code_here);
      $fdisplay(summary, "%.4f %0d %0d", x, code_here, fbsw_edge);
      for (int e = FINE_FIRST_EDGE; e <= LAST_EDGE; e++)
        $fdisplay(edges, "%0d %0d %.9e", index, e, edge_input[e]);
      index++;
    end
    if (index == 0 || !$feof(file_in)) $fatal(1, "%s: expected one input in LSB a line", list);
    $fclose(file_in);
    $fclose(summary);
    $fclose(edges);
  endtask

  initial begin
    string mode, parameters, output_path, list;
    int    seed, samples, cycles, discard;
    real   amplitude;

    if ($value$plusargs("parameters=%s", parameters)) column.load_parameters(parameters);
    else if ($test$plusargs("ideal")) column.use_ideal_parameters();
    else $fatal(1, "give +parameters=FILE or +ideal");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "give +mode=transitions, sine, histogram or inputs");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "give +out=PATH");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "give +seed=N for the string and the noise");
    column.draw_string(seed);
    column.noise_seed = seed;

    #1 rst_n = 1'b0;
    #(2.5 * PERIOD) rst_n = 1'b1;
    convert(512.0, discard);

    if (mode == "transitions")
      transitions(output_path);
    else if (mode == "sine") begin
      if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
          || !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "the sine takes +samples=N +cycles=M +amplitude=LSB");
      column.noise_on = 1'b1;
      sine(output_path, samples, cycles, amplitude);
    end else if (mode == "histogram") begin
      if (!$value$plusargs("hits=%d", samples)) $fatal(1, "the histogram takes +hits=N");
      column.noise_on = 1'b1;
      histogram(output_path, samples);
    end else if (mode == "inputs") begin
      if (!$value$plusargs("inputs=%s", list)) $fatal(1, "give +inputs=FILE");
      inputs(list, output_path);
    end else
      $fatal(1, "unknown mode %s", mode);
    $finish;
  end

endmodule
