module pelmdac_logic (
  input  logic       p1,
  input  logic       rst_n,
  input  logic [5:0] t,
  output logic [2:0] d,
  output logic       valid
);

  // bubble correction: each level is the majority of itself and its neighbours,
  // with a one below the lowest comparator and a zero above the highest
  logic [7:0] padded;
  logic [5:0] level;
  logic [2:0] code;
  logic       primed;

  assign padded = {1'b0, t, 1'b1};

  always_comb begin
    for (int k = 0; k < 6; k++) begin
      level[k] = (padded[k] & padded[k + 1]) | (padded[k + 1] & padded[k + 2]) | (padded[k] & padded[k + 2]);
    end
  end

  // stage code D + 3: the number of levels set
  always_comb begin
    code = 3'd0;
    for (int k = 0; k < 6; k++) begin
      code = code + {2'b00, level[k]};
    end
  end

  // the first p1 edge after reset can catch a decision made before reset was released, or
  // none at all at power-up, so d keeps its reset value and valid stays low until the next edge
  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) begin
      d <= 3'd0;
      primed <= 1'b0;
      valid <= 1'b0;
    end else begin
      if (primed) d <= code;
      primed <= 1'b1;
      valid <= primed;
    end
  end

endmodule
