`timescale 1ns / 1ps

// Real-number model of one column and its share of the ramp generator, run by the product's
// sequencer. The analog side is a set of equations in volts: the input sampled with its error and
// noise, bus levels of the string and ramp buffer, the level held on CH, the fine ramp through CH
// scaled by gamma, and a comparator with an offset and a delay that depend on overdrive and
// common mode. Parameters come from block simulations at one corner (see load_parameters).
module adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic       cmp,
    output logic       az,
    output logic       ms,
    output logic       mr,
    output logic       fbsw,
    output logic       sadc1,
    output logic       sadc2,
    output logic [6:0] tap,
    output logic [9:0] code,
    output logic       valid
);

  sequencer logic_block (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .az   (az),
      .ms   (ms),
      .mr   (mr),
      .fbsw (fbsw),
      .sadc1(sadc1),
      .sadc2(sadc2),
      .tap  (tap),
      .code (code),
      .valid(valid)
  );

  // String: 30 coarse units from VRB, then 93 fine units of 1/31 coarse up to VRT
  localparam real VRT = 1.53125;
  localparam real VRB = 0.5;
  localparam int  COARSE_UNITS = 30;
  localparam int  FINE_UNITS = 93;
  localparam int  FINE_PER_COARSE = 31;
  localparam int  VREF_FINE_NODE = 31;
  localparam int  PARK_FINE_NODE = 62;
  localparam int  AZ_LEVEL = 14;
  localparam int  PARK_CODE = 63;

  localparam int  HOLD_POINTS = 5;
  localparam int  SAMPLER_POINTS = 9;
  localparam int  COMMON_MODES = 3;
  localparam int  OVERDRIVES = 6;
  localparam int  PARAMETER_COUNT = 9 + 32 + 64 + 2 * HOLD_POINTS + 2 * SAMPLER_POINTS
                                    + 2 * COMMON_MODES + OVERDRIVES + 2 * COMMON_MODES * OVERDRIVES;

  // Parameters, SI units
  real vref_v, az_level_v, park_level_v, gamma;
  real coarse_level_v[32];
  real fine_level_v[64];
  real hold_level[HOLD_POINTS];
  real hold_error_v[HOLD_POINTS];
  real sampler_vin_v[SAMPLER_POINTS];
  real sampler_error_v[SAMPLER_POINTS];
  real comparator_vin_v[COMMON_MODES];
  real comparator_offset_v[COMMON_MODES];
  real comparator_overdrive_v[OVERDRIVES];
  real comparator_delay_s[COMMON_MODES * OVERDRIVES];
  real comparator_fine_delay_s[COMMON_MODES * OVERDRIVES];
  real tap_delay_s, bus_tau_s, noise_v;
  real string_sigma_coarse, string_sigma_fine;
  bit  loaded = 1'b0;

  // Switches of the model, set by the testbench
  bit  noise_on = 1'b0;
  int  noise_seed = 1;

  // String units as drawn for this column's ramp generator, in coarse units
  real unit[COARSE_UNITS + FINE_UNITS];

  // ---------------------------------------------------------------------------------------------
  // Parameter file

  // Icarus compares strings in if statements, not in case labels
  task automatic set_parameter(input string name, input int index, input real value,
                               inout int count);
    int size;
    size = 1;
    if (name == "vref_v") vref_v = value;
    else if (name == "az_level_v") az_level_v = value;
    else if (name == "park_level_v") park_level_v = value;
    else if (name == "gamma") gamma = value;
    else if (name == "tap_delay_s") tap_delay_s = value;
    else if (name == "bus_tau_s") bus_tau_s = value;
    else if (name == "noise_v") noise_v = value;
    else if (name == "string_sigma_coarse") string_sigma_coarse = value;
    else if (name == "string_sigma_fine") string_sigma_fine = value;
    else if (name == "coarse_level_v") begin
      size = 32;
      if (index >= 0 && index < size) coarse_level_v[index] = value;
    end else if (name == "fine_level_v") begin
      size = 64;
      if (index >= 0 && index < size) fine_level_v[index] = value;
    end else if (name == "hold_level") begin
      size = HOLD_POINTS;
      if (index >= 0 && index < size) hold_level[index] = value;
    end else if (name == "hold_error_v") begin
      size = HOLD_POINTS;
      if (index >= 0 && index < size) hold_error_v[index] = value;
    end else if (name == "sampler_vin_v") begin
      size = SAMPLER_POINTS;
      if (index >= 0 && index < size) sampler_vin_v[index] = value;
    end else if (name == "sampler_error_v") begin
      size = SAMPLER_POINTS;
      if (index >= 0 && index < size) sampler_error_v[index] = value;
    end else if (name == "comparator_vin_v") begin
      size = COMMON_MODES;
      if (index >= 0 && index < size) comparator_vin_v[index] = value;
    end else if (name == "comparator_offset_v") begin
      size = COMMON_MODES;
      if (index >= 0 && index < size) comparator_offset_v[index] = value;
    end else if (name == "comparator_overdrive_v") begin
      size = OVERDRIVES;
      if (index >= 0 && index < size) comparator_overdrive_v[index] = value;
    end else if (name == "comparator_delay_s") begin
      size = COMMON_MODES * OVERDRIVES;
      if (index >= 0 && index < size) comparator_delay_s[index] = value;
    end else if (name == "comparator_fine_delay_s") begin
      size = COMMON_MODES * OVERDRIVES;
      if (index >= 0 && index < size) comparator_fine_delay_s[index] = value;
    end else
      $fatal(1, "parameter file: unknown parameter %s", name);
    if (index < 0 || index >= size)
      $fatal(1, "parameter file: %s has no index %0d", name, index);
    count++;
  endtask

  // One value a line, "name index value"; blank lines and # comments are skipped. Every value
  // must be given exactly once, counted against the table above.
  task automatic load_parameters(input string path);
    int    file, count, fields, line_number;
    string line, name;
    int    index;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s cannot be opened", path);
    count = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      fields = $sscanf(line, "%s %d %f", name, index, value);
      if (fields != 3) $fatal(1, "%s:%0d: expected 'name index value'", path, line_number);
      set_parameter(name, index, value, count);
    end
    $fclose(file);
    if (count != PARAMETER_COUNT)
      $fatal(1, "parameter file %s gives %0d values, the model takes %0d", path, count, PARAMETER_COUNT);
    loaded = 1'b1;
    draw_string(1);
  endtask

  // The design's ideal values, for the logic bench
  task automatic use_ideal_parameters();
    real lsb, coarse_step;
    lsb = 1.0 / 1024;
    coarse_step = 32 * lsb;
    gamma = 31.0 / 32;
    vref_v = 1.5 - coarse_step;
    az_level_v = 1.5 - (AZ_LEVEL + 1) * coarse_step;
    park_level_v = 1.5;
    for (int i = 0; i < 32; i++) coarse_level_v[i] = 1.5 - (i + 1) * coarse_step;
    for (int j = 0; j < 64; j++) fine_level_v[j] = vref_v + (47 - j) * lsb / gamma;
    for (int k = 0; k < HOLD_POINTS; k++) begin
      hold_level[k] = k * 31.0 / (HOLD_POINTS - 1);
      hold_error_v[k] = 0.0;
    end
    for (int k = 0; k < SAMPLER_POINTS; k++) begin
      sampler_vin_v[k] = 1.0 + k / real'(SAMPLER_POINTS - 1);
      sampler_error_v[k] = 0.0;
    end
    for (int k = 0; k < COMMON_MODES; k++) begin
      comparator_vin_v[k] = 1.0 + k / real'(COMMON_MODES - 1);
      comparator_offset_v[k] = 0.0;
    end
    for (int m = 0; m < OVERDRIVES; m++) comparator_overdrive_v[m] = 0.25e-3 * (1 << m);
    for (int i = 0; i < COMMON_MODES * OVERDRIVES; i++) begin
      comparator_delay_s[i] = 2e-9;
      comparator_fine_delay_s[i] = 2e-9;
    end
    tap_delay_s = 3e-9;
    bus_tau_s = 1e-9;
    noise_v = 0.0;
    string_sigma_coarse = 0.0;
    string_sigma_fine = 0.0;
    loaded = 1'b1;
    draw_string(1);
  endtask

  // ---------------------------------------------------------------------------------------------
  // String mismatch

  // Unit normal draws from the string's and the noise's own seeded sequences
  int string_state;

  function automatic real string_gauss();
    return $dist_normal(string_state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real noise_gauss();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // A fresh draw of every unit of the string, each with its own relative sigma
  task automatic draw_string(input int seed);
    string_state = seed;
    for (int u = 0; u < COARSE_UNITS; u++)
      unit[u] = 1.0 + string_sigma_coarse * string_gauss();
    for (int u = COARSE_UNITS; u < COARSE_UNITS + FINE_UNITS; u++)
      unit[u] = (1.0 + string_sigma_fine * string_gauss()) / FINE_PER_COARSE;
    place_nodes();
  endtask

  // How far each string node sits from where an exact string puts it, in volts. Node n counts
  // units from VRB: the coarse taps are 0..30, the fine ones 30 + f.
  real node_error[COARSE_UNITS + FINE_UNITS + 1];

  task automatic place_nodes();
    real below, total;
    total = 0.0;
    for (int u = 0; u < COARSE_UNITS + FINE_UNITS; u++) total += unit[u];
    below = 0.0;
    for (int node = 0; node <= COARSE_UNITS + FINE_UNITS; node++) begin
      node_error[node] = (VRT - VRB) * (below / total - exact_fraction(node));
      if (node < COARSE_UNITS + FINE_UNITS) below += unit[node];
    end
  endtask

  function automatic real string_error(input int node);
    return node_error[node];
  endfunction

  function automatic real exact_fraction(input int node);
    real span;
    span = COARSE_UNITS + real'(FINE_UNITS) / FINE_PER_COARSE;
    if (node <= COARSE_UNITS) return node / span;
    return (COARSE_UNITS + (node - COARSE_UNITS) / real'(FINE_PER_COARSE)) / span;
  endfunction

  // Coarse level 0 is the VREF tap; level i >= 1 is coarse node 31 - i. Fine level j is fine
  // node 78 - j, 1/31 of a coarse step (LSB/gamma with gamma = 31/32) apart.
  function automatic int coarse_node(input int level);
    return level == 0 ? COARSE_UNITS + VREF_FINE_NODE : 31 - level;
  endfunction

  function automatic int fine_node(input int level);
    return COARSE_UNITS + VREF_FINE_NODE + 47 - level;
  endfunction

  function automatic real vref();
    return vref_v + string_error(COARSE_UNITS + VREF_FINE_NODE);
  endfunction

  function automatic real coarse_level(input int level);
    return coarse_level_v[level] + string_error(coarse_node(level));
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Interpolation

  // Straight line through (x0, y0) and (x1, y1), extended beyond them
  function automatic real line(input real x, input real x0, input real x1, input real y0,
                               input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real sampler_error(input real v);
    int k;
    k = 0;
    while (k < SAMPLER_POINTS - 2 && v >= sampler_vin_v[k+1]) k++;
    return line(v, sampler_vin_v[k], sampler_vin_v[k+1], sampler_error_v[k], sampler_error_v[k+1]);
  endfunction

  function automatic real hold_error(input int level);
    int k;
    k = 0;
    while (k < HOLD_POINTS - 2 && level >= hold_level[k+1]) k++;
    return line(level, hold_level[k], hold_level[k+1], hold_error_v[k], hold_error_v[k+1]);
  endfunction

  // The comparator's offset is measured through the whole sampling sequence at three inputs, so
  // it holds the sampler's error there already. The sampler adds only what its error departs
  // from a straight line between those inputs.
  function automatic real sampler_residual(input real v);
    int k;
    k = 0;
    while (k < COMMON_MODES - 2 && v >= comparator_vin_v[k+1]) k++;
    return sampler_error(v) - line(v, comparator_vin_v[k], comparator_vin_v[k+1],
                                   sampler_error(comparator_vin_v[k]), sampler_error(comparator_vin_v[k+1]));
  endfunction

  function automatic real comparator_offset(input real v);
    int k;
    k = 0;
    while (k < COMMON_MODES - 2 && v >= comparator_vin_v[k+1]) k++;
    return line(v, comparator_vin_v[k], comparator_vin_v[k+1], comparator_offset_v[k],
                comparator_offset_v[k+1]);
  endfunction

  // Delay at common mode k against overdrive, on log-log axes between the measured overdrives.
  // Below the smallest one the delay follows the 1/overdrive law of a slow regeneration. The
  // coarse table was taken on a step of a coarse step, the fine one on a step of one LSB, because
  // the comparator answers a small step from near its balance sooner.
  function automatic real table_delay(input bit fine, input int i);
    return fine ? comparator_fine_delay_s[i] : comparator_delay_s[i];
  endfunction

  function automatic real delay_at_mode(input bit fine, input int k, input real overdrive);
    int m;
    if (overdrive < comparator_overdrive_v[0])
      return table_delay(fine, k * OVERDRIVES) * comparator_overdrive_v[0] / overdrive;
    m = 0;
    while (m < OVERDRIVES - 2 && overdrive >= comparator_overdrive_v[m+1]) m++;
    return $exp(line($ln(overdrive), $ln(comparator_overdrive_v[m]), $ln(comparator_overdrive_v[m+1]),
                     $ln(table_delay(fine, k * OVERDRIVES + m)),
                     $ln(table_delay(fine, k * OVERDRIVES + m + 1))));
  endfunction

  // ... then linear in the common mode
  function automatic real comparator_delay(input bit fine, input real v, input real overdrive);
    int k;
    real drive;
    drive = overdrive > 1e-9 ? overdrive : 1e-9;
    k = 0;
    while (k < COMMON_MODES - 2 && v >= comparator_vin_v[k+1]) k++;
    return line(v, comparator_vin_v[k], comparator_vin_v[k+1], delay_at_mode(fine, k, drive),
                delay_at_mode(fine, k + 1, drive));
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Bus: a first-order step to the new level, tap_delay_s after the tap code changes

  real bus_from, bus_to, bus_since;
  int  bus_tree_fine, bus_code;

  function automatic int gray_to_binary(input logic [5:0] g);
    logic [5:0] b;
    b[5] = g[5];
    for (int i = 4; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return int'(b);
  endfunction

  // The AZ level is coarse level 14's tap. It has a value of its own while MR is open (cycles 0 to
  // 16), because there the bus has had the whole auto-zero to settle.
  function automatic real tap_level(input logic [6:0] code_in);
    int n;
    n = gray_to_binary(code_in[5:0]);
    if (code_in[6])
      return fine_level_v[n] + string_error(fine_node(n));
    if (n == PARK_CODE)
      return park_level_v + string_error(COARSE_UNITS + PARK_FINE_NODE);
    if (n == AZ_LEVEL && !mr)
      return az_level_v + string_error(coarse_node(AZ_LEVEL));
    if (n > 31) $fatal(1, "tap code %b selects no coarse level", code_in);
    return coarse_level(n);
  endfunction

  function automatic real bus_at(input real t);
    if (t <= bus_since) return bus_from;
    return bus_to + (bus_from - bus_to) * $exp(-(t - bus_since) / (bus_tau_s * 1e9));
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Column: sampled input, held level on CH, comparator input difference
  //
  // After auto-zero the comparator sees d = (VCOMP - VAZ) - (VREF - VIN_s), the change of its
  // ramp-side gate less that of its input-side gate, both through matched capacitors. It trips
  // (CMP low) once d falls below its offset. With FBSW open, VCOMP = held + gamma (B - VREF).

  real vin_sampled, az_reference, held, vref_release;
  int  held_level;
  bit  sampled = 1'b0;

  function automatic real vcomp_at(input real t);
    if (fbsw) return bus_at(t);
    if (sadc2) return held + gamma * (bus_at(t) - vref_release);
    return held;
  endfunction

  function automatic real comparator_input(input real t);
    return (vcomp_at(t) - az_reference) - (vref() - vin_sampled);
  endfunction

  // Comparator state: the output level, and a change still on its way
  bit  tripped = 1'b0;
  bit  pending = 1'b0;
  bit  pending_trip;
  real pending_at;
  real threshold;

  // A new segment of d starts at time t: d moves from its present value towards its final one
  // with the bus's time constant, or stays, and the comparator follows after its delay.
  task automatic new_segment(input real t);
    real now_d, final_d, crossing, arrival;
    bit  want_trip;
    if (pending && pending_at <= t) begin
      tripped = pending_trip;
      pending = 1'b0;
    end
    now_d = comparator_input(t);
    final_d = comparator_input(t + 1.0e3);
    want_trip = final_d < threshold;
    if (want_trip == tripped) begin
      pending = 1'b0;
      return;
    end
    if ((now_d < threshold) == want_trip || now_d == final_d)
      crossing = t;
    else
      crossing = t + bus_tau_s * 1e9 * $ln((now_d - final_d) / (threshold - final_d));
    arrival = crossing + 1e9 * comparator_delay(sadc2 && !fbsw, vin_sampled,
                                                want_trip ? threshold - final_d : final_d - threshold);

    // A change already on its way comes no later for a larger overdrive
    if (pending && pending_trip == want_trip && pending_at < arrival) return;
    pending = 1'b1;
    pending_trip = want_trip;
    pending_at = arrival;
  endtask

  function automatic bit tripped_by(input real t);
    return (pending && pending_at <= t) ? pending_trip : tripped;
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Events

  real period = 20.0;
  real last_rise = 0.0;

  always @(posedge clk) begin
    if (last_rise > 0.0) period = $realtime - last_rise;
    last_rise = $realtime;
  end

  // tap code to bus, after the tap path's delay
  logic [6:0] code_now;

  always @(tap) if (!$isunknown(tap)) begin
    code_now = tap;
    #(tap_delay_s * 1e9);
    bus_from = bus_at($realtime);
    bus_to = tap_level(code_now);
    bus_since = $realtime;
    bus_tree_fine = code_now[6];
    bus_code = gray_to_binary(code_now[5:0]);
    if (sampled) new_segment($realtime);
  end

  // sampling instant: AZ opens with MS still tracking
  always @(negedge az) if (rst_n) begin
    real noise;
    if (!loaded) $fatal(1, "the model converts before its parameters are loaded");
    noise = noise_on ? noise_v * noise_gauss() : 0.0;
    vin_sampled = vin + sampler_residual(vin) + noise;
    az_reference = bus_at($realtime);
    threshold = comparator_offset(vin_sampled);
    sampled = 1'b1;
    tripped = 1'b0;
    pending = 1'b0;
    new_segment($realtime);
  end

  // FBSW opens: CH keeps the level of the coarse step on the bus
  always @(negedge fbsw) if (sampled && rst_n) begin
    if (bus_tree_fine || bus_code > 31) $fatal(1, "FBSW opened with no coarse level on the bus");
    held_level = bus_code;
    held = coarse_level(held_level) + hold_error(held_level);
    new_segment($realtime);
  end

  // B leaves VREF with SADC1 and follows the bus once SADC2 closes
  always @(negedge sadc1) vref_release = vref();
  always @(posedge sadc2) if (sampled) new_segment($realtime);

  // a new conversion starts with FBSW closed and the ramp back on the AZ level
  always @(posedge fbsw or negedge rst_n) sampled = 1'b0;

  // CMP as the SYNC register sees it at the next rising edge, set 1 ns ahead of that edge
  always @(negedge clk) begin
    #(period / 2 - 1.0);
    cmp = sampled ? !tripped_by($realtime + 1.0) : 1'b1;
  end

  // The bus starts settled on the first tap code that the sequencer drives
  initial begin
    cmp = 1'b1;
    bus_since = 0.0;
    wait (!$isunknown(tap) && loaded);
    bus_from = tap_level(tap);
    bus_to = bus_from;
    bus_tree_fine = tap[6];
    bus_code = gray_to_binary(tap[5:0]);
  end

endmodule
