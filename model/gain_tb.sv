`timescale 1ns / 1ps

module gain_tb;

  real period;
  int  code;
  `include "stage_bench.svh"

  real level[0:4] = '{0.25, -0.05, 0.05, 0.15, 0.25};
  real input_seen[0:4];
  real residue[0:4];

  initial begin
    period = 300.0;
    void'($value$plusargs("period=%f", period));
    if (!$value$plusargs("code=%d", code))
      $fatal(1, "gain_tb: give +code=N");
    trim = code[4:0];

    // conversion 0 settles from the top level, as on the ramp bench
    for (int k = 0; k < 5; k++) begin
      vinp = vcm + level[k] / 2.0;
      vinn = vcm - level[k] / 2.0;
      input_seen[k] = vinp - vinn;
      amplify_phase(period);
      residue[k] = voutp - voutn;
      #(3.0 - 0.01);
    end

    $display("residue_gain = %.9f",
             ((residue[2] - residue[1]) / (input_seen[2] - input_seen[1])
              + (residue[4] - residue[3]) / (input_seen[4] - input_seen[3])) / 2.0);
    $finish;
  end

endmodule
