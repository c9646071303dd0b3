`timescale 1ns / 1ps

module pelmdac_logic_tb;

  // stage inputs
  real vdd = 1.8;
  real vss = 0.0;
  real refp = 1.3;
  real refn = 0.5;
  real vcm = 0.9;
  real vinp = 0.9;
  real vinn = 0.9;
  real voutp;
  real voutn;
  logic p1 = 1'b0;
  logic p1e = 1'b0;
  logic p2 = 1'b0;
  logic [4:0] trim = 5'd16;
  logic [5:0] model_t;

  // logic inputs and outputs
  logic rst_n;
  logic from_model = 1'b0;
  logic [5:0] pattern = 6'b000000;
  logic [5:0] t;
  logic [2:0] d;
  logic valid;

  pelmdac_model stage (
    .vdd, .vss, .vinp, .vinn, .refp, .refn, .vcm,
    .p1, .p1e, .p2, .trim, .voutp, .voutn, .t(model_t)
  );

  assign t = from_model ? model_t : pattern;

  pelmdac_logic dut (.p1, .rst_n, .t, .d, .valid);

  // 10 MS/s clocks
  always begin
    p1 = 1'b1;
    p1e = 1'b1;
    #47.5 p1e = 1'b0;
    #0.5 p1 = 1'b0;
    #1.0 p2 = 1'b1;
    #48.0 p2 = 1'b0;
    #3.0;
  end

  int failures = 0;
  int checks = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // expected codes for every pattern
  int table_code[64];
  bit table_has[64];

  task automatic load_table(input string path);
    int file;
    int got;
    int value;
    int code;
    string line;
    string extra;

    foreach (table_has[p]) table_has[p] = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      check(0, $sformatf("cannot open the code table %s", path));
      return;
    end
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%b %d %s", value, code, extra);
      if (got != 2 || value < 0 || value > 63 || code < 0 || code > 6 || table_has[value]) begin
        check(0, $sformatf("bad line in the code table: %s", line));
        continue;
      end
      table_code[value] = code;
      table_has[value] = 1;
    end
    $fclose(file);
    foreach (table_has[p])
      if (!table_has[p]) check(0, $sformatf("the code table has no line for %06b", p[5:0]));
  endtask

  // comparator trip points: threshold plus the offset of the parameter file
  real trip[6];

  task automatic load_trips(input string path);
    int file;
    int got;
    real value;
    string name;
    string line;
    bit found[6];

    foreach (found[k]) found[k] = 0;
    for (int k = 0; k < 6; k++) trip[k] = (2 * k - 5) / 8.0 * (refp - refn);
    file = $fopen(path, "r");
    if (file == 0) begin
      check(0, $sformatf("cannot open the parameter file %s", path));
      return;
    end
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s = %f", name, value);
      if (got != 2) continue;
      for (int k = 0; k < 6; k++)
        if (name == $sformatf("comp_offset_%0d", k)) begin
          trip[k] += value;
          found[k] = 1;
        end
    end
    $fclose(file);
    foreach (found[k])
      if (!found[k]) check(0, $sformatf("comp_offset_%0d is missing from %s", k, path));
  endtask

  function automatic int input_code(input real level);
    int code = 0;
    foreach (trip[k])
      if (level > trip[k]) code++;
    return code;
  endfunction

  // differential inputs for the stage
  real level_list[$];

  task automatic load_inputs(input string path);
    int file;
    int got;
    int k;
    real value;
    string line;
    string extra;

    file = $fopen(path, "r");
    if (file == 0) begin
      check(0, $sformatf("cannot open the input list %s", path));
      return;
    end
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "trip %d %f %s", k, value, extra);
      if (got == 2 && k >= 0 && k < 6) begin
        level_list.push_back(trip[k] + value);
        continue;
      end
      got = $sscanf(line, "%f %s", value, extra);
      if (got == 1 && value >= -0.8 && value <= 0.8) begin
        level_list.push_back(value);
        continue;
      end
      check(0, $sformatf("bad line in the input list: %s", line));
    end
    $fclose(file);
  endtask

  // the decision that the next p1 edge must register
  int decision_code = 0;
  int decision_kind = 0;
  int decision_index = 0;
  string decision_label = "none";

  localparam int NONE = 0;
  localparam int PATTERN = 1;
  localparam int LEVEL = 2;

  int pattern_seen[64];
  bit pattern_checked[64];
  bit level_checked[$];

  // reference for the register: reset clears it at once, and valid returns on the second edge
  // after release
  int edges_since_release = 0;

  always @(negedge rst_n) begin
    edges_since_release = 0;
    #0.001;
    check(d === 3'd0 && valid === 1'b0,
          $sformatf("reset left d = %b, valid = %b", d, valid));
  end

  always @(posedge p1) begin : register_check
    int code;
    int kind;
    int index;
    bit promised;
    string label;

    code = decision_code;
    kind = decision_kind;
    index = decision_index;
    label = decision_label;
    if (rst_n === 1'b1 && edges_since_release < 2) edges_since_release++;
    promised = rst_n === 1'b1 && edges_since_release >= 2;

    #1;
    if (kind != NONE) begin
      check(valid === promised,
            $sformatf("valid = %b, expected %b (%s)", valid, promised, label));
      check(d === (promised ? code[2:0] : 3'd0),
            $sformatf("d = %b, expected %0d (%s)", d, promised ? code : 0, label));
      if (promised && kind == PATTERN && !pattern_checked[index]) begin
        pattern_seen[index] = d;
        pattern_checked[index] = 1;
      end
      if (promised && kind == LEVEL) level_checked[index] = 1;
    end
  end

  // decisions driven straight into the logic, as the comparators would after the fall of p1e
  task automatic decide_pattern(input int value);
    @(negedge p1e);
    #1.0;
    pattern = value[5:0];
    decision_kind = PATTERN;
    decision_index = value;
    decision_code = table_code[value];
    decision_label = $sformatf("t = %06b", value[5:0]);
  endtask

  // conversions of the stage, input set early in phase 1 and read by the model on the fall of p1e
  task automatic convert(input int index);
    real level;
    level = level_list[index];
    @(posedge p1);
    #5.0;
    vinp = vcm + level / 2.0;
    vinn = vcm - level / 2.0;
    @(negedge p1e);
    #2.0;
    decision_kind = LEVEL;
    decision_index = index;
    decision_code = input_code(vinp - vinn);
    decision_label = $sformatf("input %+0.4f V", vinp - vinn);
  endtask

  // reset from START ns after a p1 edge, held for HOLD ns
  task automatic reset_pulse(input real start, input real hold);
    @(posedge p1);
    #start rst_n = 1'b0;
    #hold rst_n = 1'b1;
  endtask

  // single bubbles either side of a clean thermometer code
  task automatic check_bubbles();
    int clean;
    int flipped;
    int distance;
    for (int code = 0; code <= 6; code++) begin
      clean = (1 << code) - 1;
      check(pattern_seen[clean] == code,
            $sformatf("clean pattern %06b gave %0d", clean[5:0], pattern_seen[clean]));
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        flipped = clean ^ (1 << bit_index);
        distance = bit_index < code ? code - 1 - bit_index : bit_index - code;
        if (distance >= 2)
          check(pattern_seen[flipped] == code,
                $sformatf("bubble %06b far from code %0d gave %0d", flipped[5:0], code,
                          pattern_seen[flipped]));
        else
          check(pattern_seen[flipped] >= code - 1 && pattern_seen[flipped] <= code + 1,
                $sformatf("bubble %06b at code %0d gave %0d", flipped[5:0], code,
                          pattern_seen[flipped]));
      end
    end
  endtask

  // table against a vote counted bit by bit
  task automatic check_table();
    int vote;
    int count;
    int below;
    int above;
    for (int value = 0; value < 64; value++) begin
      count = 0;
      for (int k = 0; k < 6; k++) begin
        below = k == 0 ? 1 : (value >> (k - 1)) & 1;
        above = k == 5 ? 0 : (value >> (k + 1)) & 1;
        vote = below + ((value >> k) & 1) + above;
        if (vote >= 2) count++;
      end
      if (table_has[value])
        check(table_code[value] == count,
              $sformatf("code table gives %0d for %06b, the vote %0d", table_code[value],
                        value[5:0], count));
    end
  endtask

  // every code region and both sides of every trip point reached by the model
  task automatic check_coverage();
    bit region[7];
    bit below[6];
    bit above[6];
    real level;
    foreach (region[c]) region[c] = 0;
    foreach (below[k]) begin
      below[k] = 0;
      above[k] = 0;
    end
    foreach (level_list[i]) begin
      check(level_checked[i], $sformatf("input %+0.4f V was never checked", level_list[i]));
      if (!level_checked[i]) continue;
      level = level_list[i];
      region[input_code(level)] = 1;
      foreach (trip[k]) begin
        check(level > trip[k] + 1.0e-6 || level < trip[k] - 1.0e-6,
              $sformatf("input %+0.6f V sits on trip point %0d", level, k));
        if (level < trip[k] && level > trip[k] - 2.0e-3) below[k] = 1;
        if (level > trip[k] && level < trip[k] + 2.0e-3) above[k] = 1;
      end
    end
    foreach (region[c])
      check(region[c], $sformatf("no input in the region of code %0d", c));
    foreach (trip[k])
      check(below[k] && above[k], $sformatf("trip point %0d is not straddled within 2 mV", k));
  endtask

  initial begin : run
    string table_path;
    string params_path;
    string inputs_path;

    if (!$value$plusargs("logic_codes=%s", table_path))
      table_path = "tests/cases/logic_thermometer_codes.txt";
    if (!$value$plusargs("logic_inputs=%s", inputs_path))
      inputs_path = "tests/cases/logic_model_inputs.txt";
    void'($value$plusargs("pelmdac_params=%s", params_path));

    load_table(table_path);
    check_table();
    load_trips(params_path);
    load_inputs(inputs_path);
    check(level_list.size() > 0, "the input list is empty");
    foreach (level_list[i]) level_checked.push_back(0);
    foreach (pattern_checked[p]) pattern_checked[p] = 0;

    // power-on reset, released in phase 2
    #1.0 rst_n = 1'b0;
    #149.0 rst_n = 1'b1;

    // every pattern, straight into the logic
    for (int value = 0; value < 64; value++) decide_pattern(value);
    for (int value = 63; value >= 0; value--) decide_pattern(value);
    foreach (pattern_checked[p])
      check(pattern_checked[p], $sformatf("pattern %06b was never checked", p[5:0]));
    foreach (pattern_seen[p])
      if (table_has[p] && pattern_checked[p])
        check(pattern_seen[p] == table_code[p],
              $sformatf("t = %06b gave d = %0d, table %0d", p[5:0], pattern_seen[p], table_code[p]));
    check_bubbles();

    // reset in mid-stream: held across two edges and released after the decision, held across
    // one edge and released before it, and a short pulse between edges
    fork
      reset_pulse(20.0, 250.0);
      for (int value = 0; value < 8; value++) decide_pattern(value * 9 % 64);
    join
    fork
      reset_pulse(60.0, 70.0);
      for (int value = 0; value < 8; value++) decide_pattern(63 - value * 7 % 64);
    join
    fork
      reset_pulse(90.0, 5.0);
      for (int value = 0; value < 8; value++) decide_pattern(value * 5 % 64);
    join

    // conversions of the model, then the same with reset in mid-stream
    @(posedge p1);
    #2.0;
    from_model = 1'b1;
    decision_kind = NONE;
    foreach (level_list[i]) convert(i);
    if (level_list.size() > 0) begin
      fork
        reset_pulse(320.0, 150.0);
        for (int i = 0; i < 12; i++) convert(i % level_list.size());
      join
      fork
        reset_pulse(480.0, 60.0);
        for (int i = 12; i < 24; i++) convert(i % level_list.size());
      join
    end
    @(posedge p1);
    #2.0;
    check_coverage();

    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
