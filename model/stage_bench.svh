// nets of the stage under test and one conversion of the bench clocks

real vinp;
real vinn;
real voutp;
real voutn;
real vdd = 1.8;
real vss = 0.0;
real refp = 1.3;
real refn = 0.5;
real vcm = 0.9;
logic p1 = 1'b1;
logic p1e = 1'b1;
logic p2 = 1'b0;
logic [4:0] trim;
logic [5:0] t;

pelmdac_model stage (.*);

// from the rise of p1 to just after the fall of p2, where the residue is read
task automatic amplify_phase(input real period);
  p1 = 1'b1;
  p1e = 1'b1;
  #47.4 p1e = 1'b0;
  #0.5 p1 = 1'b0;
  #1.1 p2 = 1'b1;
  #(period - 52.0) p2 = 1'b0;
  #0.01;
endtask
