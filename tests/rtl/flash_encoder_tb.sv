// Self-checking testbench for flash_encoder.
`timescale 1ns / 1ps

module flash_encoder_tb;

  logic            clk = 1'b0;
  logic            rst_n;
  logic [7:0][8:0] counts;
  logic [8:0]      target;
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

  task automatic apply(input logic [7:0][8:0] table_counts, input int target_count);
    @(negedge clk);
    counts = table_counts;
    target = 9'(target_count);
    @(posedge clk);
    #1;
  endtask

  task automatic check(input string label, input logic [7:0][8:0] table_counts,
                       input int target_count, input int expected);
    apply(table_counts, target_count);
    expect_code(label, 3'(expected));
  endtask

  // Nearest count, ties to the lower code. It matches the flash rule on a strictly rising table.
  function automatic int nearest_code(input logic [7:0][8:0] table_counts, input int target_count);
    int best = 0;
    for (int k = 1; k < 8; k++)
      if (distance(table_counts[k], target_count) < distance(table_counts[best], target_count))
        best = k;
    return best;
  endfunction

  function automatic int distance(input logic [8:0] count, input int target_count);
    int difference = int'(count) - target_count;
    return difference < 0 ? -difference : difference;
  endfunction

  function automatic logic [7:0][8:0] make_table(input int c0, c1, c2, c3, c4, c5, c6, c7);
    logic [7:0][8:0] result;
    result[0] = 9'(c0);
    result[1] = 9'(c1);
    result[2] = 9'(c2);
    result[3] = 9'(c3);
    result[4] = 9'(c4);
    result[5] = 9'(c5);
    result[6] = 9'(c6);
    result[7] = 9'(c7);
    return result;
  endfunction

  // STIMULUS

  logic [7:0][8:0] nominal;
  logic [7:0][8:0] slow;
  logic [7:0][8:0] probe;
  int expected_nominal [5:10];  // by M
  int expected_slow [5:10];
  int seed = 1;
  int sum;
  int random_target;

  initial begin
    nominal = make_table(67, 77, 89, 103, 119, 138, 159, 184);
    slow    = make_table(60, 70, 81, 93, 108, 125, 144, 167);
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

    check("reset held, inputs valid", nominal, 160, 0);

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
      check($sformatf("nominal table, M = %0d", m), nominal, 16 * m, expected_nominal[m]);
      check($sformatf("slow table, M = %0d", m), slow, 16 * m, expected_slow[m]);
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
    check("below threshold 0", nominal, 71, 0);
    check("above threshold 6", nominal, 172, 7);
    check("far above c7", nominal, 400, 7);
    check("largest target", nominal, 511, 7);

    // Bubbles
    probe = make_table(67, 77, 89, 140, 80, 138, 159, 184);
    check("bubble, highest set bit wins", probe, 112, 5);
    check("bubble, below the hole", probe, 100, 2);
    probe = make_table(67, 77, 89, 103, 119, 138, 159, 20);
    check("low c7 sets the top bit", probe, 96, 7);
    check("low c7 below its threshold", probe, 80, 1);
    probe = make_table(184, 159, 138, 119, 103, 89, 77, 67);
    check("falling table, below every threshold", probe, 72, 0);
    check("falling table, above the last threshold", probe, 73, 7);
    check("falling table, M = 10", probe, 160, 7);

    // Counts at the 9-bit extremes
    probe = make_table(0, 0, 0, 0, 0, 0, 0, 0);
    check("all zero, zero target", probe, 0, 0);
    check("all zero, target one", probe, 1, 7);
    probe = make_table(511, 511, 511, 511, 511, 511, 511, 511);
    check("all full, largest target", probe, 511, 0);
    check("all full, target 300", probe, 300, 0);
    probe = make_table(0, 0, 0, 0, 511, 511, 511, 511);
    check("step table, below the step", probe, 255, 3);
    check("step table, above the step", probe, 256, 4);
    check("step table, largest target", probe, 511, 4);
    probe = make_table(0, 73, 146, 219, 292, 365, 438, 511);
    check("full span, largest target", probe, 511, 7);
    check("full span, top threshold", probe, 474, 6);
    check("full span, one above top threshold", probe, 475, 7);
    probe = make_table(67, 77, 89, 103, 119, 138, 300, 511);
    check("saturated c7, M = 10", probe, 160, 5);
    check("saturated c7, target 220", probe, 220, 6);
    check("saturated c7, target 405", probe, 405, 6);
    check("saturated c7, target 406", probe, 406, 7);

    // Random rising tables against the nearest count
    for (int n = 0; n < 200; n++) begin
      probe[0] = 9'(($random(seed) & 32'h7fff_ffff) % 90);
      for (int k = 1; k < 8; k++)
        probe[k] = probe[k - 1] + 9'(1 + ($random(seed) & 32'h7fff_ffff) % 60);
      for (int m = 5; m <= 10; m++)
        check($sformatf("random table %0d, M = %0d", n, m), probe, 16 * m, nearest_code(probe, 16 * m));
      for (int j = 0; j < 4; j++) begin
        random_target = ($random(seed) & 32'h7fff_ffff) % 512;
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
