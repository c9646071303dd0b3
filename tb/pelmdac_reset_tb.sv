`timescale 1ns / 1ps

module pelmdac_reset_tb;

  logic p1;
  logic rst_n;
  logic [5:0] t;
  logic [2:0] d;
  logic valid;

  pelmdac_logic dut (.p1, .rst_n, .t, .d, .valid);

  int unknown_outputs = 0;
  int samples = 0;
  bit watching = 0;

  task automatic sample();
    samples++;
    // a reduction, because $isunknown of a concatenation reads as unknown in Icarus
    if ((^{d, valid}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.3f ns: d = %b, valid = %b, t = %b, rst_n = %b", $realtime, d, valid,
               t, rst_n);
    end
  endtask

  // every 250 ps and after every output change
  always #0.25 if (watching) sample();

  always @(d or valid) if (watching) #0.001 sample();

  // 10 MS/s, once started
  bit running = 0;

  always begin
    wait (running);
    p1 = 1'b1;
    #48.0 p1 = 1'b0;
    #52.0;
  end

  // thermometer stimuli: unknown, floating, or a new pattern every 7 ns
  int mode = 0;
  int seed = 7;

  localparam int UNKNOWN = 0;
  localparam int FLOATING = 1;
  localparam int CHANGING = 2;

  always begin
    case (mode)
      UNKNOWN: t = 6'bxxxxxx;
      FLOATING: t = 6'bzzzzzz;
      default: t = $random(seed);
    endcase
    #7.0;
  end

  initial begin
    // power-on: clock, reset and t all unknown, reset asserted before the first clock edge
    #2.0 rst_n = 1'b0;
    #0.001 watching = 1;
    #3.0 p1 = 1'b0;
    #10.0 running = 1;

    // reset held across clock edges with t unknown, floating, then changing
    mode = UNKNOWN;
    #200.0 mode = FLOATING;
    #200.0 mode = CHANGING;
    #200.0;

    // released with t unknown: the first edge after release sees no decision yet
    mode = UNKNOWN;
    #30.0 rst_n = 1'b1;
    #110.0 mode = CHANGING;
    #1000.0;

    // asserted in mid-stream with t unknown, released with t floating
    #33.0 mode = UNKNOWN;
    rst_n = 1'b0;
    #250.0 mode = FLOATING;
    #40.0 rst_n = 1'b1;
    #75.0 mode = CHANGING;
    #500.0;

    // a short pulse with t changing, and release on a clock edge
    #21.0 rst_n = 1'b0;
    #3.0 rst_n = 1'b1;
    #300.0;
    wait (p1 === 1'b0);
    rst_n = 1'b0;
    @(posedge p1);
    rst_n = 1'b1;
    #600.0;

    watching = 0;
    $display("samples taken: %0d", samples);
    if (samples < 1000) begin
      $display("too few samples");
      unknown_outputs++;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
