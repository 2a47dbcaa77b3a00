// Flags each reference cycle that saw a feedback edge, from a toggle crossed into the reference domain.
`timescale 1ns / 1ps

module feedback_monitor (
    input  logic clk,       // reference
    input  logic rst_n,     // reference-domain reset, also clears the toggle
    input  logic fb,
    output logic edge_seen  // valid from ref's falling edge to the next one
);

  // FEEDBACK DOMAIN

  logic toggle;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  // REFERENCE DOMAIN, FALLING EDGE

  // In lock fb's edge lies within about 0.1 ns of ref's rising edge, so the toggle is sampled
  // half a reference period away from it.
  logic stage;
  logic level;
  logic previous;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage    <= 1'b0;
      level    <= 1'b0;
      previous <= 1'b0;
    end else begin
      stage    <= toggle;
      level    <= stage;
      previous <= level;
    end
  end

  assign edge_seen = level ^ previous;

endmodule
