// Self-checking testbench for flash_encoder.
`timescale 1ns / 1ps

module flash_encoder_tb;

  logic            clk = 1'b0;
  logic            rst_n;
  logic [7:0][9:0] counts;
  logic [9:0]      target;
  logic [2:0]      code;

  int passed = 0;
  int failed = 0;

  flash_encoder dut (.clk, .rst_n, .counts, .target, .code);

  always #10 clk = ~clk;

  // CHECKING

  task automatic expect_code(input string label, input logic [2:0] expected);
    if (code === expected) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: target %0d, code %b, expected %0d", label, target, code, expected);
    end
  endtask

  task automatic apply(input logic [7:0][9:0] table_counts, input int target_count);
    @(negedge clk);
    counts = table_counts;
    target = 10'(target_count);
    @(posedge clk);
    #1;
  endtask

  task automatic check(input string label, input logic [7:0][9:0] table_counts,
                       input int target_count, input int expected);
    apply(table_counts, target_count);
    expect_code(label, 3'(expected));
  endtask

  // Nearest count, ties to the lower code. It matches the flash rule on a strictly rising table.
  function automatic int nearest_code(input logic [7:0][9:0] table_counts, input int target_count);
    int best = 0;
    for (int k = 1; k < 8; k++)
      if (distance(table_counts[k], target_count) < distance(table_counts[best], target_count))
        best = k;
    return best;
  endfunction

  function automatic int distance(input logic [9:0] count, input int target_count);
    int difference = int'(count) - target_count;
    return difference < 0 ? -difference : difference;
  endfunction

  function automatic logic [7:0][9:0] make_table(input int c0, c1, c2, c3, c4, c5, c6, c7);
    logic [7:0][9:0] result;
    result[0] = 10'(c0);
    result[1] = 10'(c1);
    result[2] = 10'(c2);
    result[3] = 10'(c3);
    result[4] = 10'(c4);
    result[5] = 10'(c5);
    result[6] = 10'(c6);
    result[7] = 10'(c7);
    return result;
  endfunction

  // STIMULUS

  logic [7:0][9:0] nominal;
  logic [7:0][9:0] slow;
  logic [7:0][9:0] probe;
  int expected_nominal [5:10];  // by M
  int expected_slow [5:10];
  int seed = 1;
  int sum;
  int random_target;

  initial begin
    nominal = make_table(134, 155, 179, 207, 239, 276, 319, 369);
    slow    = make_table(120, 140, 162, 186, 216, 250, 288, 334);
    expected_nominal = '{1, 2, 4, 4, 5, 6};
    expected_slow    = '{2, 3, 4, 5, 6, 7};

    // Reset with unknown inputs
    rst_n = 1'b0;
    #1;
    expect_code("reset at time zero", 3'd0);
    repeat (3) begin
      @(posedge clk);
      #1;
      expect_code("reset held, inputs unknown", 3'd0);
    end

    check("reset held, inputs valid", nominal, 320, 0);

    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    expect_code("first code after reset", 3'd6);

    // Asynchronous reset between clock edges
    #4;
    rst_n = 1'b0;
    #1;
    expect_code("asynchronous reset", 3'd0);
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    expect_code("code after second reset", 3'd6);

    // Rising tables, every M
    for (int m = 5; m <= 10; m++) begin
      check($sformatf("nominal table, M = %0d", m), nominal, 32 * m, expected_nominal[m]);
      check($sformatf("slow table, M = %0d", m), slow, 32 * m, expected_slow[m]);
    end

    // Ties on every whole threshold, and both sides of every half one
    for (int i = 0; i < 7; i++) begin
      sum = int'(nominal[i]) + int'(nominal[i + 1]);
      if (sum % 2 == 0) begin
        check($sformatf("tie on threshold %0d", i), nominal, sum / 2, i);
        check($sformatf("one above threshold %0d", i), nominal, sum / 2 + 1, i + 1);
      end else begin
        check($sformatf("half below threshold %0d", i), nominal, sum / 2, i);
        check($sformatf("half above threshold %0d", i), nominal, sum / 2 + 1, i + 1);
      end
    end

    // Ends of the table
    check("zero target", nominal, 0, 0);
    check("below threshold 0", nominal, 144, 0);
    check("above threshold 0", nominal, 145, 1);
    check("on threshold 6", nominal, 344, 6);
    check("above threshold 6", nominal, 345, 7);
    check("far above c7", nominal, 800, 7);
    check("largest target", nominal, 1023, 7);

    // Bubbles
    probe = make_table(134, 154, 178, 280, 160, 276, 318, 368);
    check("bubble, highest set bit wins", probe, 224, 5);
    check("bubble, below the hole", probe, 200, 2);
    probe = make_table(134, 154, 178, 206, 238, 276, 318, 40);
    check("low c7 sets the top bit", probe, 192, 7);
    check("low c7 below its threshold", probe, 160, 1);
    probe = make_table(368, 318, 276, 238, 206, 178, 154, 134);
    check("falling table, below every threshold", probe, 144, 0);
    check("falling table, above the last threshold", probe, 145, 7);
    check("falling table, M = 10", probe, 320, 7);

    // Counts at the 10-bit extremes
    probe = make_table(0, 0, 0, 0, 0, 0, 0, 0);
    check("all zero, zero target", probe, 0, 0);
    check("all zero, target one", probe, 1, 7);
    probe = make_table(1023, 1023, 1023, 1023, 1023, 1023, 1023, 1023);
    check("all full, largest target", probe, 1023, 0);
    check("all full, target 600", probe, 600, 0);
    probe = make_table(0, 0, 0, 0, 1023, 1023, 1023, 1023);
    check("step table, below the step", probe, 511, 3);
    check("step table, above the step", probe, 512, 4);
    check("step table, largest target", probe, 1023, 4);
    probe = make_table(0, 146, 292, 438, 584, 730, 876, 1023);
    check("full span, largest target", probe, 1023, 7);
    check("full span, top threshold", probe, 949, 6);
    check("full span, one above top threshold", probe, 950, 7);
    probe = make_table(134, 154, 178, 206, 238, 276, 600, 1023);
    check("saturated c7, M = 10", probe, 320, 5);
    check("saturated c7, target 440", probe, 440, 6);
    check("saturated c7, target 811", probe, 811, 6);
    check("saturated c7, target 812", probe, 812, 7);

    // Random rising tables against the nearest count
    for (int n = 0; n < 200; n++) begin
      probe[0] = 10'(($random(seed) & 32'h7fff_ffff) % 180);
      for (int k = 1; k < 8; k++)
        probe[k] = probe[k - 1] + 10'(1 + ($random(seed) & 32'h7fff_ffff) % 120);
      for (int m = 5; m <= 10; m++)
        check($sformatf("random table %0d, M = %0d", n, m), probe, 32 * m, nearest_code(probe, 32 * m));
      for (int j = 0; j < 4; j++) begin
        random_target = ($random(seed) & 32'h7fff_ffff) % 1024;
        check($sformatf("random table %0d, target %0d", n, random_target), probe, random_target,
              nearest_code(probe, random_target));
      end
    end

    // SUMMARY

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "flash_encoder testbench failed");
    $finish(0);
  end

endmodule
