`timescale 1ns / 1ps

module pelmdac_model (
  input  real        vdd,
  input  real        vss,
  input  real        vinp,
  input  real        vinn,
  input  real        refp,
  input  real        refn,
  input  real        vcm,
  input  logic       p1,
  input  logic       p1e,
  input  logic       p2,
  input  logic [4:0] trim,
  output real        voutp,
  output real        voutn,
  output logic [5:0] t
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;

  // plate order of the capacitance table: dac units b1..b6, flip plate bf, slice bx, trim plates tb0..tb4
  localparam int PLATES = 13;
  localparam int BF = 6;
  localparam int BX = 7;
  localparam int TB0 = 8;

  // parameter file
  string names[0:511];
  real   values[0:511];
  int    entries = 0;

  function automatic real param(input string name);
    for (int k = 0; k < entries; k++)
      if (names[k] == name) return values[k];
    $fatal(1, "pelmdac_model: parameter %s is missing from the parameter file", name);
    return 0.0;
  endfunction

  // per side (0 = p, 1 = n): coupling of each plate to the summing node x and the bridge node b,
  // the x-b bridge capacitor and the total capacitance at each node
  real c_x[0:1][0:PLATES-1];
  real c_b[0:1][0:PLATES-1];
  real c_xb[0:1];
  real total_x[0:1];
  real total_b[0:1];
  real input_cap[0:1];

  real gain_level[0:15];
  real gain_db[0:15];
  int  gain_points;
  real tau;
  real slew;
  real offset[0:5];
  real delay_linear;
  real delay_square;
  real kelvin;
  real output_noise;
  int  seed;
  bit  ktc_on;
  bit  amp_noise_on;
  bit  tracking_on;
  bit  droop_on;

  initial begin : load
    string path;
    string line;
    string name;
    real   value;
    int    file;
    int    got;

    if (!$value$plusargs("pelmdac_params=%s", path))
      $fatal(1, "pelmdac_model: no parameter file, give +pelmdac_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pelmdac_model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      got = $fgets(line, file);
      if (got == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      got = $sscanf(line, "%s = %f", name, value);
      if (got != 2)
        $fatal(1, "pelmdac_model: unreadable line in %s: %s", path, line);
      if (entries > 511)
        $fatal(1, "pelmdac_model: too many parameters in %s", path);
      names[entries] = name;
      values[entries] = value;
      entries++;
    end
    $fclose(file);

    for (int side = 0; side < 2; side++) begin
      string tag;
      tag = side == 0 ? "p" : "n";
      for (int plate = 0; plate < PLATES; plate++) begin
        c_x[side][plate] = param($sformatf("cap_%s_x_%s", tag, plate_name(plate)));
        c_b[side][plate] = param($sformatf("cap_%s_b_%s", tag, plate_name(plate)));
      end
      c_xb[side] = param($sformatf("cap_%s_xb", tag));
      total_x[side] = param($sformatf("cap_%s_x_total", tag));
      total_b[side] = param($sformatf("cap_%s_b_total", tag));
      input_cap[side] = param($sformatf("amp_input_cap_%s", tag));
    end

    gain_points = $rtoi(param("amp_points"));
    if (gain_points < 1 || gain_points > 16)
      $fatal(1, "pelmdac_model: amp_points must be 1 to 16");
    for (int k = 0; k < gain_points; k++) begin
      gain_level[k] = param($sformatf("amp_level_%0d", k));
      gain_db[k] = param($sformatf("amp_gain_db_%0d", k));
      if (k > 0 && gain_level[k] <= gain_level[k - 1])
        $fatal(1, "pelmdac_model: amp levels must rise");
    end

    tau = 1.0 / (2.0 * PI * param("crossover_hz"));
    slew = param("slew_v_per_s");
    for (int k = 0; k < 6; k++)
      offset[k] = param($sformatf("comp_offset_%0d", k));

    // the input switches' delay moves with the signal, which gives the track run's second and third
    // harmonics at its amplitude and frequency; a held input carries no tracking error
    delay_linear = 2.0 * 10.0 ** (param("track_hd2_dbc") / 20.0)
                   / (param("track_amplitude") * 2.0 * PI * param("track_frequency_hz"));
    delay_square = 4.0 * 10.0 ** (param("track_hd3_dbc") / 20.0)
                   / (param("track_amplitude") ** 2 * 2.0 * PI * param("track_frequency_hz"));

    kelvin = param("temperature_c") + 273.15;
    output_noise = param("amp_output_noise_v");

    seed = 1;
    void'($value$plusargs("pelmdac_seed=%d", seed));
    ktc_on = !$test$plusargs("pelmdac_noiseless") && !$test$plusargs("pelmdac_no_ktc");
    amp_noise_on = !$test$plusargs("pelmdac_noiseless") && !$test$plusargs("pelmdac_no_amp_noise");
    tracking_on = !$test$plusargs("pelmdac_linear") && !$test$plusargs("pelmdac_no_tracking");
    droop_on = !$test$plusargs("pelmdac_linear") && !$test$plusargs("pelmdac_no_droop");
  end

  function automatic string plate_name(input int plate);
    if (plate < BF) return $sformatf("b%0d", plate + 1);
    if (plate == BF) return "bf";
    if (plate == BX) return "bx";
    return $sformatf("tb%0d", plate - TB0);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // effective amplifier gain at a differential output level, from the chords
  function automatic real amplifier_gain(input real level);
    real db;
    if (!droop_on) level = 0.0;
    if (gain_points == 1 || level <= gain_level[0])
      db = gain_db[0];
    else if (level >= gain_level[gain_points - 1])
      db = gain_db[gain_points - 1];
    else
      for (int k = 1; k < gain_points; k++)
        if (level < gain_level[k]) begin
          db = gain_db[k - 1] + (gain_db[k] - gain_db[k - 1]) * (level - gain_level[k - 1])
               / (gain_level[k] - gain_level[k - 1]);
          break;
        end
    return 10.0 ** (db / 20.0);
  endfunction

  // input slope, from its last two changes
  real last_input = 0.0;
  real last_change = 0.0;
  real slope = 0.0;

  always @(vinp or vinn) begin
    if ($realtime > last_change) slope = (vinp - vinn - last_input) / (($realtime - last_change) * 1.0e-9);
    last_input = vinp - vinn;
    last_change = $realtime;
  end

  // sampling: tracking error, kT/C and comparator decisions on the fall of p1e
  real sampled[0:1];
  real noise_x[0:1];
  real noise_b[0:1];
  real sampled_vcm;

  always @(negedge p1e) begin : sample
    real differential;
    real common;
    real slope_now;
    real node_x;
    real first;
    real second;
    real threshold;
    real decided;

    // an input held longer than one update carries no tracking error
    slope_now = $realtime - last_change > 1.0 ? 0.0 : slope;
    differential = vinp - vinn;
    decided = differential;
    common = (vinp + vinn) / 2.0;
    if (tracking_on)
      differential = differential - (delay_linear * differential + delay_square * differential ** 2) * slope_now;
    sampled[0] = common + differential / 2.0 - vcm;
    sampled[1] = common - differential / 2.0 - vcm;

    // kT/C: the charge frozen on x and the bridge node as both resets open, drawn from kT times
    // their capacitance matrix (Cholesky factor), the amplifier's input included in x; every draw is
    // made with its noise off too, so that the records of one seed see the same noise
    for (int side = 0; side < 2; side++) begin
      node_x = total_x[side] + input_cap[side];
      first = gaussian();
      second = gaussian();
      noise_x[side] = $sqrt(BOLTZMANN * kelvin * node_x) * first;
      noise_b[side] = $sqrt(BOLTZMANN * kelvin) * (-c_xb[side] / $sqrt(node_x) * first
                      + $sqrt(total_b[side] - c_xb[side] ** 2 / node_x) * second);
      if (!ktc_on) begin
        noise_x[side] = 0.0;
        noise_b[side] = 0.0;
      end
    end

    sampled_vcm = vcm;

    #1;
    for (int k = 0; k < 6; k++) begin
      threshold = (2 * k - 5) / 8.0 * (refp - refn) + offset[k];
      t[k] = decided > threshold;
    end
  end

  initial t = 6'b000000;

  // residue: charge moved onto the summing node x and the bridge node b in phase 2,
  // solved for the differential output with the amplifier's finite gain
  real settled;
  real start_time;

  // dac plates k and 5 - k go to refp when both of their comparators are high, to refn when both are
  // low and to vcm otherwise (p side; the n side is mirrored)
  function automatic real plate_step(input int side, input int plate, input real out);
    real reference;
    int  high;
    if (plate < BF) begin
      high = int'(t[plate]) + int'(t[5 - plate]);
      if (side == 1) high = 2 - high;
      reference = high == 2 ? refp - vcm : (high == 0 ? refn - vcm : 0.0);
      return reference - sampled[side];
    end
    if (plate == BF) return out - sampled[side];
    if (plate == BX) return -sampled[side];
    return trim[plate - TB0] ? out : 0.0;
  endfunction

  // x-node deviation times its effective capacitance: fixed part plus out times feedback part
  task automatic side_charge(input int side, output real fixed, output real feedback,
                            output real capacitance);
    real bridge;
    real fixed_x;
    real fixed_b;
    real feedback_x;
    real feedback_b;
    real step;
    real moved;
    bridge = c_xb[side] / total_b[side];
    fixed_x = 0.0;
    fixed_b = 0.0;
    feedback_x = 0.0;
    feedback_b = 0.0;
    for (int plate = 0; plate < PLATES; plate++) begin
      step = plate_step(side, plate, 0.0);
      moved = plate_step(side, plate, 1.0) - step;
      fixed_x += c_x[side][plate] * step;
      fixed_b += c_b[side][plate] * step;
      feedback_x += c_x[side][plate] * moved;
      feedback_b += c_b[side][plate] * moved;
    end
    fixed = fixed_x + noise_x[side] + bridge * (fixed_b + noise_b[side]);
    feedback = feedback_x + bridge * feedback_b;
    capacitance = total_x[side] + input_cap[side] - bridge * c_xb[side];
  endtask

  always @(posedge p2) begin : amplify
    real fixed[0:1];
    real feedback[0:1];
    real capacitance[0:1];
    real ideal;
    real beta;
    real out;
    real noise;

    for (int side = 0; side < 2; side++)
      side_charge(side, fixed[side], feedback[side], capacitance[side]);

    // out_p = +out/2 and out_n = -out/2 drive both x nodes to the same level
    beta = (feedback[0] / capacitance[0] + feedback[1] / capacitance[1]) / 2.0;
    ideal = -(fixed[0] / capacitance[0] - fixed[1] / capacitance[1]) / beta;
    out = ideal;
    repeat (3) out = ideal / (1.0 + 1.0 / (amplifier_gain(out) * beta));
    noise = gaussian() * output_noise;
    if (amp_noise_on) out += noise;
    settled = out;
    start_time = $realtime;
  end

  // slewing, then the closed-loop time constant, from zero at the start of phase 2
  function automatic real settling(input real target, input real elapsed);
    real size;
    real direction;
    real linear;
    real slewing;
    size = target < 0.0 ? -target : target;
    direction = target < 0.0 ? -1.0 : 1.0;
    linear = slew * tau;
    if (size <= linear)
      return target * (1.0 - $exp(-elapsed / tau));
    slewing = (size - linear) / slew;
    if (elapsed <= slewing)
      return direction * slew * elapsed;
    return target - direction * linear * $exp(-(elapsed - slewing) / tau);
  endfunction

  task automatic drive(input real elapsed);
    real out;
    out = settling(settled, elapsed);
    voutp = sampled_vcm + out / 2.0;
    voutn = sampled_vcm - out / 2.0;
  endtask

  always @(posedge p2) begin : output_steps
    #0;
    while (p2) begin
      drive(($realtime - start_time) * 1.0e-9);
      #0.5;
    end
  end

  always @(negedge p2) drive(($realtime - start_time) * 1.0e-9);

  always @(posedge p1) begin
    voutp = vcm;
    voutn = vcm;
  end

  initial begin
    voutp = 0.0;
    voutn = 0.0;
  end

endmodule
