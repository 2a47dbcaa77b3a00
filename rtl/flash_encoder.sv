// Flash comparison of the target count against the calibration table, giving the preset code.
`timescale 1ns / 1ps

module flash_encoder (
    input  logic            clk,     // reference clock
    input  logic            rst_n,   // asynchronous, active low
    input  logic [7:0][9:0] counts,  // counts[i] is c_i, DAC code i
    input  logic [9:0]      target,  // 32 M
    output logic [2:0]      code
);

  // THRESHOLDS

  // A target exactly on a threshold keeps the lower code. The counts are
  // floored, so the true midpoint lies up to one count above the stored one.
  logic [6:0] thermometer;

  always_comb begin
    for (int i = 0; i < 7; i++)
      thermometer[i] = {target, 1'b0} > ({1'b0, counts[i]} + {1'b0, counts[i + 1]});
  end

  // PRIORITY ENCODER

  logic [2:0] choice;

  always_comb begin
    choice = 3'd0;
    for (int i = 0; i < 7; i++)
      if (thermometer[i]) choice = 3'(i + 1);
  end

  // OUTPUT REGISTER

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= 3'd0;
    else        code <= choice;
  end

endmodule
