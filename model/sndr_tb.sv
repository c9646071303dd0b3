`timescale 1ns / 1ps

module sndr_tb;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 100.0;
  localparam real FULL_SCALE = 0.8;
  localparam real BACK_END_LSB = 4.0 * 2.0 * FULL_SCALE / 4096.0;

  int  samples;
  int  cycles;
  real amplitude_dbfs;
  int  code;
  string record;
  int  file;

  `include "stage_bench.svh"

  // ideal back end: the residue quantised to 12 bits overall, then the input rebuilt with the stage code
  function automatic real ideal_back_end(input logic [5:0] decisions, input real residue);
    int stage_code;
    stage_code = -3;
    for (int k = 0; k < 6; k++) stage_code += decisions[k];
    return (stage_code * FULL_SCALE + BACK_END_LSB * $floor(residue / BACK_END_LSB + 0.5)) / 4.0;
  endfunction

  real amplitude;
  bit  running = 1'b0;

  // the input moves on a 0.2 ns grid over the last nanosecond before each fall of p1e (47.4 ns into
  // a period), so the model sees the sine and its slope at the sampling edge; it reads them nowhere else
  localparam real WINDOW_START = 46.5;
  localparam real WINDOW_END = 47.4;

  initial begin
    real phase;
    #0.1;
    while (1) begin
      if (running) begin
        vinp = vcm + amplitude / 2.0 * $sin(2.0 * PI * cycles * $realtime / (samples * PERIOD));
        vinn = 2.0 * vcm - vinp;
      end
      phase = $realtime - PERIOD * $floor($realtime / PERIOD);
      if (phase > WINDOW_START - 0.01 && phase + 0.2 < WINDOW_END) #0.2;
      else if (phase < WINDOW_START) #(WINDOW_START - phase);
      else #(PERIOD - phase + WINDOW_START);
    end
  end

  initial begin

    samples = 4096;
    cycles = 409;
    amplitude_dbfs = -0.5;
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
    if (!$value$plusargs("code=%d", code))
      $fatal(1, "sndr_tb: give +code=N");
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "sndr_tb: give +record=FILE");
    trim = code[4:0];
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "sndr_tb: cannot write %s", record);
    amplitude = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0);
    running = 1'b1;

    // one conversion to settle, then the record
    for (int k = -1; k < samples; k++) begin
      amplify_phase(PERIOD);
      if (k >= 0) $fdisplay(file, "%.12e", ideal_back_end(t, voutp - voutn));
      #(3.0 - 0.01);
    end
    $fclose(file);
    $finish;
  end

endmodule
