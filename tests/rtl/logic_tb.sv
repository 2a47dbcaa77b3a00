// Self-checking testbench of the controller in closed loop with the behavioural analog side.
`timescale 1ns / 1ps

module logic_tb;

  logic       rst_n;
  logic       we;
  logic [1:0] addr;
  logic [7:0] wdata;
  logic [7:0] rdata;
  logic       locked;
  logic       fb;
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
  logic       ref_clk;

  flashlock_ctrl dut (
      .clk(ref_clk), .rst_n, .we, .addr, .wdata, .rdata, .locked, .fb, .inwin, .bias_en, .cp_en,
      .cp_scale, .preset, .code, .band, .div_m, .div_rst, .sel_ref
  );

  pll_model model (
      .bias_en, .cp_en, .cp_scale, .preset, .code, .band, .div_m, .div_rst, .ref_clk, .fb, .inwin
  );

  // BOOKKEEPING

  localparam int COLD_START_CYCLES = 6000;
  localparam int RELOCK_CYCLES     = 400;  // 8 us, twice the relock row

  int    cases = 0;
  int    failures = 0;
  string case_name;
  bit    case_ok;
  string table_folder;

  task automatic begin_case(input string name);
    case_name = name;
    case_ok   = 1'b1;
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      case_ok = 1'b0;
      $display("  miss in %s at %0.1f ns: %s", case_name, $realtime, what);
    end
  endtask

  task automatic end_case();
    cases++;
    if (!case_ok) failures++;
    $display("case %s: %s", case_name, case_ok ? "pass" : "FAIL");
  endtask

  // RING TABLES

  task automatic load_table(input string name);
    int    file;
    int    found;
    int    rows;
    int    which;
    int    index;
    real   volts;
    real   mhz;
    string path;
    path = {table_folder, "/", name, ".table"};
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no ring table %s", path);
    rows = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%d %d %f %f\n", which, index, volts, mhz);
      if (found != 4) $fatal(1, "garbled line in %s after %0d rows", path, rows);
      if (which < 0 || which > 3 || index < 0 || index > 7) $fatal(1, "bad band or code in %s", path);
      model.table_vc[which][index]  = volts;
      model.table_mhz[which][index] = mhz;
      rows++;
    end
    $fclose(file);
    if (rows != 32) $fatal(1, "%s has %0d rows, not 32", path, rows);
  endtask

  // REGISTER ACCESS

  real write_edge_ns;

  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    we    = 1'b1;
    addr  = address;
    wdata = data;
    @(posedge ref_clk);
    write_edge_ns = $realtime;
    @(negedge ref_clk);
    we    = 1'b0;
    wdata = 8'h00;
  endtask

  // write on the coming edge and return just after it
  task automatic write_now(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    write_at_edge(address, data);
  endtask

  // as write_now, from wherever the clock is, so the edge can be the first after rst_n rises
  task automatic write_at_edge(input logic [1:0] address, input logic [7:0] data);
    we    = 1'b1;
    addr  = address;
    wdata = data;
    @(posedge ref_clk);
    write_edge_ns = $realtime;
    #1;
    we    = 1'b0;
    wdata = 8'h00;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    addr = address;
    #1;
    data = rdata;
  endtask

  task automatic write_m(input int m, input bit bypass = 1'b0, input bit override = 1'b0);
    write_register(2'd0, {2'b00, override, bypass, 4'(m)});
  endtask

  // SEQUENCES

  task automatic cold_reset(input string table_name);
    rst_n = 1'b0;
    we    = 1'b0;
    addr  = 2'd0;
    wdata = 8'h00;
    load_table(table_name);
    model.ref_stopped = 1'b0;
    model.restart(0.9);
    #100;
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // cycles until locked, or -1
  task automatic wait_lock(input int limit, output int cycles);
    cycles = -1;
    for (int n = 0; n < limit; n++) begin
      @(posedge ref_clk);
      #1;
      if (locked) begin
        cycles = n + 1;
        return;
      end
    end
  endtask

  task automatic wait_calibration(input int limit, output bit done);
    done = 1'b0;
    for (int n = 0; n < limit; n++) begin
      @(posedge ref_clk);
      #1;
      if (dut.cal_done) begin
        done = 1'b1;
        return;
      end
    end
  endtask

  // Every wait below is bounded in reference cycles, so a controller that hangs
  // gives a listed miss and the run goes on to the next case.
  int  feedback_edges = 0;
  real feedback_edge_ns = 0.0;

  always @(posedge fb) begin
    feedback_edges++;
    feedback_edge_ns = $realtime;
  end

  task automatic wait_release(input int limit, output bit seen);
    logic enabled;
    seen    = 1'b0;
    enabled = cp_en;
    for (int n = 0; n < limit; n++) begin
      @(posedge ref_clk);
      #1;
      if (cp_en && !enabled) begin
        seen = 1'b1;
        return;
      end
      enabled = cp_en;
    end
    check(1'b0, $sformatf("no release within %0d cycles", limit));
  endtask

  // mean feedback period over 40 reference cycles against the reference period
  task automatic check_frequency(input int m);
    int  first_count;
    real first_ns;
    real period;
    @(posedge ref_clk);
    first_count = feedback_edges;
    first_ns    = feedback_edge_ns;
    repeat (40) @(posedge ref_clk);
    period = feedback_edges > first_count + 1
             ? (feedback_edge_ns - first_ns) / (feedback_edges - first_count) : 0.0;
    check(period > model.ref_period_ns - 0.02 && period < model.ref_period_ns + 0.02,
          $sformatf("feedback period %0.4f ns at M = %0d", period, m));
    check(div_m == 4'(m), $sformatf("div_m %0d, expected %0d", div_m, m));
    check(model.frequency_mhz() > 100.0 * m - 1.0 && model.frequency_mhz() < 100.0 * m + 1.0,
          $sformatf("ring at %0.2f MHz at M = %0d", model.frequency_mhz(), m));
  endtask

  // frequency at release against M x 100 MHz, for the preset budget
  task automatic check_release(input int m, input real limit_pct);
    real error_pct;
    bit  seen;
    wait_release(COLD_START_CYCLES, seen);
    if (!seen) return;
    error_pct = 100.0 * (model.frequency_mhz() - 100.0 * m) / (100.0 * m);
    $display("  %s: release at M = %0d, code %0d, cp_scale %0d, error %0.2f%%", case_name, m, code,
             cp_scale, error_pct);
    check(error_pct < limit_pct && error_pct > -limit_pct,
          $sformatf("preset %0.2f%% off at M = %0d", error_pct, m));
  endtask

  task automatic cold_start_to_lock(input int m, output int cycles);
    wait_lock(COLD_START_CYCLES, cycles);
    check(cycles > 0, $sformatf("no lock within %0d cycles of reset", COLD_START_CYCLES));
    if (cycles > 0) check_frequency(m);
  endtask

  // hop and relock, with locked cleared on the write edge
  task automatic hop(input int m, input real limit_pct);
    int cycles;
    fork
      check_release(m, limit_pct);
      write_m(m);
    join
    wait_lock(RELOCK_CYCLES, cycles);
    check(cycles > 0, $sformatf("no relock at M = %0d", m));
    if (cycles > 0) check_frequency(m);
  endtask

  // PUMP SCALE AT EVERY RELEASE

  // round(k M G_nom / G) from the controller's own table, with k, G_nom and the tap fractions
  // handed over from the generator of the scale table; round(k M) after a failed calibration
  real loop_factor;
  real nominal_gain;
  real taps [8];
  int  releases = 0;

  function automatic int expected_scale(input int m, input int chosen);
    int  low;
    int  high;
    real gain;
    real ideal;
    if (dut.cal_fail) begin
      ideal = loop_factor * m;
    end else begin
      low   = chosen == 0 ? 0 : chosen - 1;
      high  = chosen == 7 ? 7 : chosen + 1;
      gain  = (real'(dut.cal_table[high]) - real'(dut.cal_table[low])) / (taps[high] - taps[low]);
      ideal = gain > 0.0 ? loop_factor * m * nominal_gain / gain : 63.0;
    end
    expected_scale = $rtoi(ideal + 0.5);
    if (expected_scale > 63) expected_scale = 63;
    if (expected_scale < 1) expected_scale = 1;
  endfunction

  always @(posedge cp_en) begin
    int expected;
    #0.1;
    releases++;
    expected = expected_scale(div_m, code);
    check(cp_scale == 6'(expected), $sformatf("cp_scale %0d at release, expected %0d at M = %0d, code %0d",
                                              cp_scale, expected, div_m, code));
  end

  // CASES

  logic [7:0] value;
  int         cycles;
  bit         done;

  // an M written at WRITE_CYCLE, in band search or calibration, waits for the table
  task automatic corner_cold_start(input string corner, input int m, input int chosen_band,
                                   input int write_cycle);
    begin_case({"cold_start_", corner});
    cold_reset({"ring_", corner});
    if (m != 5) begin
      repeat (write_cycle) @(posedge ref_clk);
      write_m(m);  // held until calibration ends
      repeat (3) @(posedge ref_clk);
      check(div_m == 4'd5 && !dut.cal_done, "M write during calibration started a hop");
    end
    check(sel_ref == 1'b1, "sel_ref low before the first lock");
    fork
      check_release(m, 10.0);
      cold_start_to_lock(m, cycles);
    join
    $display("  %s: lock %0d cycles after reset release", case_name, cycles);
    read_register(2'd3, value);
    check(value[1:0] == 2'(chosen_band), $sformatf("band %0d, expected %0d", value[1:0], chosen_band));
    read_register(2'd2, value);
    check(value == 8'b0010_0101, $sformatf("STATUS %b after cold start", value));
    repeat (2) @(posedge ref_clk);
    check(sel_ref == 1'b0, "sel_ref still high after the first lock");
    end_case();
  endtask

  task automatic hop_cases();
    begin_case("hop_5_to_10");
    cold_reset("ring_tt");
    cold_start_to_lock(5, cycles);
    hop(10, 10.0);
    read_register(2'd2, value);
    check(value[1] == 1'b0, "lost_lock set by a hop");
    end_case();

    begin_case("hop_10_to_5");
    hop(5, 10.0);
    read_register(2'd2, value);
    check(value[1] == 1'b0, "lost_lock set by a hop");
    end_case();

    begin_case("hop_every_m");
    for (int m = 6; m <= 10; m++) hop(m, 10.0);
    for (int m = 9; m >= 5; m--) hop(m, 10.0);
    hop(8, 10.0);
    hop(6, 10.0);
    read_register(2'd2, value);
    check(value[1] == 1'b0, "lost_lock set by a hop");
    end_case();
  endtask

  // DR7 and DR10: locked falls on the write edge and lost_lock stays clear
  task automatic hop_while_locked_case();
    begin_case("hop_while_locked");
    check(locked == 1'b1, "not locked before the hop");
    write_now(2'd0, 8'd9);
    check(locked == 1'b0, "locked still set one edge after the M write");
    check(cp_en == 1'b0, "pump still enabled after the M write");
    wait_lock(RELOCK_CYCLES, cycles);
    check(cycles > 0, "no relock");
    repeat (50) @(posedge ref_clk);
    read_register(2'd2, value);
    check(value[1:0] == 2'b01, $sformatf("STATUS %b after relock", value));
    end_case();
  endtask

  // DR2: counts exactly at the band-search limits
  task automatic limit_cases();
    begin_case("counts_at_limits");
    cold_reset("limits_exact");
    wait_calibration(COLD_START_CYCLES, done);
    check(done, "calibration did not end");
    check(dut.cal_fail == 1'b0, "cal_fail with c7 = 320 and c0 = 160");
    check(band == 2'd0, $sformatf("band %0d, expected 0", band));
    check(dut.cal_table[0] == 10'd160 && dut.cal_table[7] == 10'd320,
          $sformatf("c0 = %0d, c7 = %0d, expected 160 and 320", dut.cal_table[0], dut.cal_table[7]));
    cold_start_to_lock(5, cycles);
    hop(10, 10.0);
    end_case();

    begin_case("count_one_short");
    cold_reset("limits_short");
    wait_calibration(COLD_START_CYCLES, done);
    check(done, "calibration did not end");
    check(dut.cal_fail == 1'b0, "cal_fail when band 1 fits");
    check(band == 2'd1, $sformatf("band %0d, expected 1 after c7 = 319 in band 0", band));
    check(dut.cal_table[0] == 10'd160, $sformatf("c0 = %0d, expected 160", dut.cal_table[0]));
    cold_start_to_lock(5, cycles);
    end_case();
  endtask

  // DR4: a count of 1024 or more saturates at 1023
  task automatic saturation_case();
    begin_case("count_saturates");
    cold_reset("saturating");
    wait_calibration(COLD_START_CYCLES, done);
    check(done, "calibration did not end");
    check(dut.cal_table[7] == 10'd1023, $sformatf("c7 = %0d, expected 1023", dut.cal_table[7]));
    check(dut.cal_fail == 1'b0, "cal_fail on a saturated but rising table");
    check(band == 2'd0, $sformatf("band %0d, expected 0", band));
    cold_start_to_lock(5, cycles);
    end_case();
  endtask

  // R3: calibrations that cannot succeed, released from code 3 with cp_scale = round(3.5 M)
  task automatic fallback_case(input string name, input string table_name, input int kept_band,
                               input int m, input int scale);
    begin_case(name);
    cold_reset(table_name);
    if (m != 5) begin
      repeat (300) @(posedge ref_clk);
      write_m(m);
    end
    wait_calibration(COLD_START_CYCLES, done);
    check(done, "calibration did not end");
    check(dut.cal_fail == 1'b1, "cal_fail not set");
    wait_release(100, done);
    check(code == 3'd3, $sformatf("released from code %0d, expected 3", code));
    check(cp_scale == 6'(scale), $sformatf("cp_scale %0d, expected %0d", cp_scale, scale));
    check(band == 2'(kept_band), $sformatf("band %0d, expected %0d", band, kept_band));
    cold_start_to_lock(m, cycles);
    read_register(2'd2, value);
    check(value == 8'b0010_1101, $sformatf("STATUS %b, expected ready, locked, cal_done and cal_fail", value));
    end_case();
  endtask

  // R5: a second M write at every cycle from the first write to the release
  task automatic rewrite_case();
    real second_ns;
    begin_case("preset_rewrite");
    cold_reset("ring_tt");
    cold_start_to_lock(5, cycles);
    for (int delay = 0; delay <= 34; delay++) begin
      int first_m;
      int second_m;
      first_m  = (delay % 2 == 0) ? 10 : 8;
      second_m = (delay % 3 == 0) ? 7 : 9;
      write_now(2'd0, 8'(first_m));
      repeat (delay) @(posedge ref_clk);
      #1;
      if (delay < 34) check(cp_en == 1'b0, $sformatf("released before the second write, delay %0d", delay));
      write_now(2'd0, 8'(second_m));
      second_ns = write_edge_ns;
      wait_release(100, done);
      check($realtime - second_ns > 33.5 * model.ref_period_ns && $realtime - second_ns < 34.5 * model.ref_period_ns,
            $sformatf("release %0.1f ns after the second write, delay %0d", $realtime - second_ns, delay));
      check(div_m == 4'(second_m), $sformatf("div_m %0d at release, expected %0d", div_m, second_m));
      wait_lock(RELOCK_CYCLES, cycles);
      check(cycles > 0, $sformatf("no relock after the rewrite, delay %0d", delay));
      if (cycles > 0) check_frequency(second_m);
    end

    // a write that leaves M as it is does not restart the preset
    write_now(2'd0, 8'd6);
    repeat (10) @(posedge ref_clk);
    write_now(2'd0, 8'd6);
    second_ns = write_edge_ns;
    wait_release(100, done);
    check($realtime - second_ns < 25.0 * model.ref_period_ns, "a write of the same M restarted the preset");
    wait_lock(RELOCK_CYCLES, cycles);
    check(cycles > 0, "no relock at M = 6");
    end_case();
  endtask

  // DR10: a real loss of lock sets lost_lock, and the loop relocks
  task automatic loss_of_lock_case();
    begin_case("loss_of_lock");
    check(locked == 1'b1, "not locked before the reference step");
    @(negedge ref_clk);
    model.shift_reference(6.0);
    for (int n = 0; n < 40 && locked; n++) @(posedge ref_clk);
    #1;
    check(locked == 1'b0, "locked held through a 6 ns reference step");
    read_register(2'd2, value);
    check(value[1] == 1'b1, "lost_lock not set by a reference step");
    wait_lock(RELOCK_CYCLES, cycles);
    check(cycles > 0, "no relock after the reference step");
    write_register(2'd2, 8'b0000_0010);
    read_register(2'd2, value);
    check(value[1:0] == 2'b01, $sformatf("STATUS %b after clearing lost_lock", value));

    // reference stopped for ten cycles
    @(negedge ref_clk);
    model.ref_stopped = 1'b1;
    #200;
    model.ref_stopped = 1'b0;
    for (int n = 0; n < 40 && locked; n++) @(posedge ref_clk);
    #1;
    check(locked == 1'b0, "locked held after the reference stopped");
    read_register(2'd2, value);
    check(value[1] == 1'b1, "lost_lock not set after the reference stopped");
    wait_lock(RELOCK_CYCLES, cycles);
    check(cycles > 0, "no relock after the reference resumed");
    write_register(2'd2, 8'b0000_0010);
    end_case();
  endtask

  // DR11: bypass and band override while locked start no hop
  task automatic toggle_case(input int m);
    bit         hopped;
    logic [1:0] band_before;
    begin_case("bypass_and_override_toggled");
    band_before = band;
    check(locked == 1'b1, "not locked before the toggles");
    hopped = 1'b0;
    fork
      begin
        write_m(m, 1'b1, 1'b0);
        repeat (2) @(posedge ref_clk);
        #1;
        check(sel_ref == 1'b1, "bypass did not select ref");
        write_m(m, 1'b0, 1'b0);
        repeat (2) @(posedge ref_clk);
        #1;
        check(sel_ref == 1'b0, "clearing bypass did not select the ring");
        write_register(2'd1, 8'd3);
        write_m(m, 1'b0, 1'b1);
        repeat (20) @(posedge ref_clk);
        write_m(m, 1'b1, 1'b1);
        write_m(m, 1'b0, 1'b0);
        repeat (50) @(posedge ref_clk);
      end
      begin
        for (int n = 0; n < 120; n++) begin
          @(posedge ref_clk);
          #1;
          if (!locked || preset || !cp_en) hopped = 1'b1;
        end
      end
    join
    check(!hopped, "locked dropped or a preset started while toggling");
    check(band == band_before, "band override took effect without a calibration");
    read_register(2'd3, value);
    check(value[1:0] == band_before, $sformatf("SETTING band %0d, expected %0d", value[1:0], band_before));
    end_case();
  endtask

  // DR6, DR15 and DR22: recalibrate hands the output to ref before anything else moves
  task automatic recalibrate_case(input int m);
    bit         leaked;
    int         selected_at;
    int         changed_at;
    logic [1:0] band_before;
    logic [2:0] code_before;
    begin_case("recalibrate_on_ref");
    check(locked == 1'b1 && sel_ref == 1'b0, "not locked on the ring before recalibrate");
    write_register(2'd2, 8'b0000_0010);
    read_register(2'd2, value);
    check(value[1] == 1'b0, "lost_lock set before recalibrate");
    band_before = band;
    code_before = code;
    check(preset == 1'b0 && cp_en == 1'b1, "preset on or pump off before recalibrate");

    // from the write edge on
    @(negedge ref_clk);
    we    = 1'b1;
    addr  = 2'd0;
    wdata = {2'b01, 2'b00, 4'(m)};
    @(posedge ref_clk);
    #0.1;
    we    = 1'b0;
    wdata = 8'h00;
    check(locked == 1'b0, "locked still set after the recalibrate write edge");
    selected_at = -1;
    changed_at  = -1;
    for (int n = 0; n < 8; n++) begin
      if (n > 0) begin
        @(posedge ref_clk);
        #0.1;
      end
      if (sel_ref && selected_at < 0) selected_at = n;
      if ((band != band_before || code != code_before || preset || !cp_en) && changed_at < 0) changed_at = n;
    end
    $display("  %s: sel_ref at edge %0d, band, code, preset or cp_en at edge %0d of the write", case_name,
             selected_at, changed_at);
    check(selected_at >= 0 && changed_at >= 0 && selected_at < changed_at,
          "band, code, preset or cp_en moved before sel_ref");

    leaked = 1'b0;
    for (int n = 0; n < COLD_START_CYCLES && !locked; n++) begin
      @(posedge ref_clk);
      #1;
      if (!sel_ref) leaked = 1'b1;
    end
    check(!leaked, "the ring reached the output before lock");
    check(locked == 1'b1, "no lock after recalibrate");
    check(dut.cal_done && !dut.cal_fail, "recalibration did not complete");
    read_register(2'd0, value);
    check(value[6] == 1'b0, "recalibrate did not clear itself");
    repeat (3) @(posedge ref_clk);
    check(sel_ref == 1'b0, "ref still selected after lock");
    check_frequency(m);
    read_register(2'd2, value);
    check(value[1] == 1'b0, "lost_lock set by recalibrate");
    end_case();
  endtask

  // DR17 and DR20: a 1 ns reference step inside the lock window keeps lock
  task automatic reference_step_case();
    bit dropped;
    begin_case("reference_step_1ns");
    check(locked == 1'b1, "not locked before the step");
    @(negedge ref_clk);
    model.shift_reference(1.0);
    dropped = 1'b0;
    for (int n = 0; n < 200; n++) begin
      @(posedge ref_clk);
      #1;
      if (!locked) dropped = 1'b1;
    end
    check(!dropped, "locked fell after a 1 ns reference step");
    read_register(2'd2, value);
    check(value[1:0] == 2'b01, $sformatf("STATUS %b after a 1 ns reference step", value));
    end_case();
  endtask

  // DR16 and DR20: a stopped ring drops lock after the synchroniser and four cycles
  localparam int STOPPED_RING_EDGES = 6;  // two falling-edge stages to the edge flag, then four cycles

  task automatic ring_stopped_case();
    real last_ns;
    int  edges;
    bit  lost_at_fall;
    begin_case("ring_stopped_while_locked");
    check(locked == 1'b1, "not locked before the ring stops");
    write_register(2'd2, 8'b0000_0010);
    @(negedge ref_clk);
    model.ring_stopped = 1'b1;
    last_ns = feedback_edge_ns;
    check($realtime - last_ns < model.ref_period_ns, "no feedback edge in the cycle before the stop");

    // reference rising edges after the last feedback edge, up to the one that drops locked
    edges = 0;
    for (int n = 0; n < 40 && locked; n++) begin
      @(posedge ref_clk);
      #0.1;
      if ($realtime > last_ns + model.ref_period_ns / 2.0) edges++;
    end
    lost_at_fall = dut.lost_lock;
    $display("  %s: locked fell at reference edge %0d after the last feedback edge", case_name, edges);
    check(locked == 1'b0, "locked held with the ring stopped");
    check(edges == STOPPED_RING_EDGES, $sformatf("locked fell at edge %0d, expected %0d", edges, STOPPED_RING_EDGES));
    check(lost_at_fall, "lost_lock not set on the edge that cleared locked");
    read_register(2'd2, value);
    check(value[1:0] == 2'b10, $sformatf("STATUS %b with the ring stopped", value));

    model.ring_stopped = 1'b0;
    wait_lock(COLD_START_CYCLES, cycles);
    check(cycles > 0, "no relock after the ring restarted");
    write_register(2'd2, 8'b0000_0010);
    end_case();
  endtask

  // DR17 and DR23: writes before ready are dropped and flagged
  task automatic early_write_case();
    begin_case("early_write");
    cold_reset("ring_tt");
    write_at_edge(2'd0, 8'd10);
    read_register(2'd2, value);
    check(value[5] == 1'b0, $sformatf("ready set one edge after rst_n rose, STATUS %b", value));
    check(value[6] == 1'b1, $sformatf("write_dropped clear after a write on the first edge, STATUS %b", value));
    repeat (3) @(posedge ref_clk);
    read_register(2'd2, value);
    check(value[6:5] == 2'b11, $sformatf("STATUS %b, expected ready and write_dropped", value));
    read_register(2'd0, value);
    check(value[3:0] == 4'd5, $sformatf("the early write reached CTRL, which reads %h", value));
    write_register(2'd2, 8'b0100_0000);
    read_register(2'd2, value);
    check(value[6:5] == 2'b01, $sformatf("STATUS %b after clearing write_dropped", value));
    write_m(10);
    read_register(2'd0, value);
    check(value[3:0] == 4'd10, $sformatf("a write after ready not taken, CTRL %h", value));

    // the third edge after rst_n rises is the first that takes a write
    cold_reset("ring_tt");
    repeat (2) @(posedge ref_clk);
    @(negedge ref_clk);
    addr = 2'd2;
    #0.1;
    check(rdata[6:5] == 2'b01, $sformatf("STATUS %b before the third edge, expected ready alone", rdata));
    write_at_edge(2'd0, 8'd9);
    read_register(2'd0, value);
    check(value[3:0] == 4'd9, $sformatf("a write on the third edge not taken, CTRL %h", value));
    end_case();
  endtask

  // DR9: every register read back
  task automatic register_case();
    begin_case("registers");
    write_register(2'd1, 8'hff);
    read_register(2'd1, value);
    check(value == 8'h03, $sformatf("BAND reads %h after writing ff", value));
    write_register(2'd1, 8'h02);
    read_register(2'd1, value);
    check(value == 8'h02, $sformatf("BAND reads %h after writing 02", value));
    write_m(6, 1'b0, 1'b1);
    read_register(2'd0, value);
    check(value == 8'h26, $sformatf("CTRL reads %h, expected 26", value));
    wait_lock(RELOCK_CYCLES, cycles);
    write_m(6, 1'b0, 1'b0);
    read_register(2'd0, value);
    check(value == 8'h06, $sformatf("CTRL reads %h, expected 06", value));
    read_register(2'd2, value);
    check(value == 8'h25, $sformatf("STATUS reads %h, expected 25", value));
    read_register(2'd3, value);
    check(value == {3'd0, dut.last_code, band}, $sformatf("SETTING reads %h", value));
    check(value[4:2] == code, $sformatf("SETTING code %0d, DAC code %0d", value[4:2], code));
    write_register(2'd3, 8'hff);
    read_register(2'd3, value);
    check(value == {3'd0, dut.last_code, band}, "SETTING changed by a write");
    write_register(2'd2, 8'hfd);
    read_register(2'd2, value);
    check(value == 8'h25, $sformatf("STATUS reads %h after writing fd", value));
    end_case();
  endtask

  // an M outside 5 to 10 is refused and flagged
  task automatic bad_m_case();
    int bad [4] = '{4, 11, 15, 0};
    begin_case("m_out_of_range");
    foreach (bad[i]) begin
      write_now(2'd0, 8'(bad[i]));
      check(locked == 1'b1 && !preset, $sformatf("M = %0d started a hop", bad[i]));
      read_register(2'd0, value);
      check(value[3:0] == 4'd6, $sformatf("M = %0d accepted, CTRL %h", bad[i], value));
      read_register(2'd2, value);
      check(value[4] == 1'b1, $sformatf("bad_m not set by M = %0d", bad[i]));
      check(div_m == 4'd6, "div_m moved");
    end
    write_m(6);
    read_register(2'd2, value);
    check(value[4] == 1'b0, "bad_m not cleared by a valid write");
    hop(5, 10.0);
    end_case();
  endtask

  // RUN

  initial begin
    if (!$value$plusargs("tables=%s", table_folder)) $fatal(1, "no +tables=FOLDER");
    if (!$value$plusargs("loop_factor=%f", loop_factor)) $fatal(1, "no +loop_factor=K");
    if (!$value$plusargs("nominal_gain=%f", nominal_gain)) $fatal(1, "no +nominal_gain=G");
    foreach (taps[i]) begin
      real fraction;
      if (!$value$plusargs($sformatf("tap%0d=%%f", i), fraction)) $fatal(1, "no +tap%0d=FRACTION", i);
      taps[i] = fraction;
    end
    rst_n = 1'b0;
    we    = 1'b0;
    addr  = 2'd0;
    wdata = 8'h00;

    early_write_case();
    corner_cold_start("tt", 5, 0, 0);
    register_case();
    bad_m_case();
    corner_cold_start("ss_hot", 10, 3, 300);
    hop_while_locked_case();
    recalibrate_case(9);  // from band 3, so that a band moved on the write edge shows
    corner_cold_start("ff_cold", 7, 0, 1200);
    toggle_case(7);
    reference_step_case();
    loss_of_lock_case();
    hop_cases();
    rewrite_case();
    ring_stopped_case();
    limit_cases();
    saturation_case();
    fallback_case("cal_fail_code0_high", "code0_high", 0, 5, 18);
    fallback_case("cal_fail_no_band", "too_slow", 3, 8, 28);
    fallback_case("cal_fail_not_rising", "not_rising", 0, 6, 21);

    if (releases == 0) $fatal(1, "the pump scale check saw no release");
    $display("  pump scale checked at %0d releases", releases);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // a hung case still ends the run
  initial begin
    #20ms;
    $fatal(1, "logic bench ran past 20 ms of simulated time");
  end

endmodule
