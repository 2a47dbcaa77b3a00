// Reset test of the controller: no output or register bit may be unknown after a reset edge.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       we;
  logic [1:0] addr;
  logic [7:0] wdata;
  logic [7:0] rdata;
  logic       locked;
  logic       fb = 1'b0;
  logic       inwin;
  logic       bias_en;
  logic       cp_en;
  logic [5:0] cp_scale;
  logic       preset;
  logic [2:0] code;
  logic [1:0] band;
  logic [3:0] div_m;
  logic       div_rst;
  logic       sel_ref;

  flashlock_ctrl dut (.clk, .rst_n, .we, .addr, .wdata, .rdata, .locked, .fb, .inwin, .bias_en, .cp_en,
                      .cp_scale, .preset, .code, .band, .div_m, .div_rst, .sel_ref);

  always #10 clk = ~clk;

  // Feedback at 150 + 25 code counts a window, so band search picks band 0 and calibration passes
  always begin
    #(1600.0 / (150.0 + 25.0 * code));
    fb = ~fb;
  end

  // SAMPLING

  localparam int BITS = 22 + 4 * 8 + 2;

  bit  armed = 1'b0;
  bit  seen [BITS];
  int  samples = 0;

  task automatic note(input int index, input logic value, input string name);
    if ($isunknown(value) && !seen[index]) begin
      seen[index] = 1'b1;
      $display("X at %0.1f ns: %s", $realtime, name);
    end
  endtask

  task automatic sample();
    logic [21:0] outputs;
    logic [1:0]  kept;
    outputs = {locked, bias_en, cp_en, cp_scale, preset, code, band, div_m, div_rst, sel_ref};
    for (int i = 0; i < 22; i++) note(i, outputs[i], $sformatf("output bit %0d", i));
    note(BITS - 2, dut.feedback_seen, "feedback edge flag");
    note(BITS - 1, dut.recalibrate_pending, "recalibrate pending");
    kept = addr;
    for (int a = 0; a < 4; a++) begin
      addr = 2'(a);
      #0.1;
      for (int i = 0; i < 8; i++) note(22 + 8 * a + i, rdata[i], $sformatf("rdata[%0d] at address %0d", i, a));
    end
    addr = kept;
    samples++;
  endtask

  always begin
    #2.5;
    if (armed) sample();
  end

  // STIMULUS

  task automatic assert_reset(input int cycles);
    rst_n = 1'b0;
    armed = 1'b1;
    we    = 1'bx;
    wdata = 8'hxx;
    inwin = 1'bx;
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    we    = 1'b0;
    wdata = 8'h00;
    inwin = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // a write on the coming edge: right after rst_n rises it is dropped and sets write_dropped
  task automatic early_write(input int m);
    we    = 1'b1;
    wdata = 8'(m);
    @(negedge clk);
    we    = 1'b0;
    wdata = 8'h00;
  endtask

  task automatic write_m(input int m);
    repeat (4) @(negedge clk);
    early_write(m);
  endtask

  initial begin
    addr = 2'd0;
    assert_reset(5);
    early_write(9);
    write_m(7);

    // middle of calibration
    wait (preset && code == 3'd3 && div_m == 4'd5);
    repeat (50) @(posedge clk);
    #3;
    assert_reset(3);
    write_m(7);

    // middle of a preset
    wait (preset && div_m == 4'd7);
    repeat (12) @(posedge clk);
    #7;
    assert_reset(2);
    write_m(7);
    wait (cp_en);
    repeat (200) @(posedge clk);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", count_unknown());
    $finish(0);
  end

  function automatic int count_unknown();
    count_unknown = 0;
    foreach (seen[i]) count_unknown += seen[i];
  endfunction

  // a hung run still ends
  initial begin
    #1ms;
    $fatal(1, "reset test ran past 1 ms of simulated time");
  end

endmodule
