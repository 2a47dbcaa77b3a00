// Saturating count of feedback edges while the reference-domain enable is high.
`timescale 1ns / 1ps

module cal_counter (
    input  logic       fb,
    input  logic       clear,   // from a reference-domain flop, asynchronous
    input  logic       enable,  // reference domain
    output logic [9:0] count
);

  // ENABLE SYNCHRONISER

  // clear is released only while enable is low, so the release cannot meet a flop
  // whose next state differs from its cleared state.
  logic enable_meta;
  logic enable_sync;

  always_ff @(posedge fb or posedge clear) begin
    if (clear) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= enable;
      enable_sync <= enable_meta;
    end
  end

  // COUNTER

  always_ff @(posedge fb or posedge clear) begin
    if (clear)                              count <= 10'd0;
    else if (enable_sync && count != 10'h3ff) count <= count + 10'd1;
  end

endmodule
