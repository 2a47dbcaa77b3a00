// Behavioural analog side of the PLL around the controller, in real arithmetic.
`timescale 1ns / 1ps

module pll_model (
    input  logic       bias_en,
    input  logic       cp_en,
    input  logic [5:0] cp_scale,
    input  logic       preset,
    input  logic [2:0] code,
    input  logic [1:0] band,
    input  logic [3:0] div_m,
    input  logic       div_rst,
    output logic       ref_clk,
    output logic       fb,
    output logic       inwin
);

  // LOOP CONSTANTS

  localparam real STEP_NS      = 0.5;
  localparam real UNIT_AMPS    = 0.75e-6;
  localparam real R_OHMS       = 12.0e3;
  localparam real C1_FARADS    = 26.5e-12;
  localparam real C2_FARADS    = 1.66e-12;
  localparam real DAC_OHMS     = 2.0e3;    // string and TG, worst corner
  localparam real WINDOW_NS    = 1.0;      // PFD lock window
  localparam real RESET_NS     = 0.25;     // PFD reset delay
  localparam real LOWEST_MHZ   = 10.0;
  localparam real SUPPLY_VOLTS = 1.89;

  // RING TABLE: frequency against vc for each band, taps at the vc of each code

  real table_vc [0:3][0:7];
  real table_mhz [0:3][0:7];

  // REFERENCE CONTROLS, SET BY THE TESTBENCH

  real ref_period_ns = 20.0;
  real ref_offset_ns = 0.25;  // keeps reference edges off the model's step boundaries
  bit  ref_stopped   = 1'b0;
  bit  ring_stopped  = 1'b0;  // oscillation lost, as at a stalled code

  // STATE

  real vc;
  real v1;
  real ring_cycles;     // since the last feedback edge
  real next_ref_ns;
  real up_since;
  real down_since;
  int  pump;            // +1 up, -1 down, 0 idle
  bit  fb_high;
  real last_ref_ns;
  real last_fb_ns;

  function automatic real ring_mhz(input real volts, input int which);
    int k;
    real slope;
    if (!bias_en) return 0.0;
    k = 0;
    while (k < 6 && volts > table_vc[which][k + 1]) k++;
    slope = (table_mhz[which][k + 1] - table_mhz[which][k]) / (table_vc[which][k + 1] - table_vc[which][k]);
    ring_mhz = table_mhz[which][k] + slope * (volts - table_vc[which][k]);
    if (ring_mhz < LOWEST_MHZ) ring_mhz = LOWEST_MHZ;
  endfunction

  function automatic real frequency_mhz();
    if (ring_stopped) return 0.0;
    return ring_mhz(vc, band);
  endfunction

  task automatic restart(input real volts);
    vc          = volts;
    v1          = volts;
    ring_cycles = 0.0;
    ring_stopped = 1'b0;
    pump        = 0;
    fb_high     = 1'b0;
    fb          = 1'b0;
    inwin       = 1'b0;
    ref_clk     = 1'b0;
    next_ref_ns = $realtime + ref_offset_ns + ref_period_ns;
    last_ref_ns = 0.0;
    last_fb_ns  = 0.0;
  endtask

  // Shift the next reference edge, for a phase step
  task automatic shift_reference(input real delay_ns);
    next_ref_ns = next_ref_ns + delay_ns;
  endtask

  // PHASE DETECTOR

  real charge;  // pump charge of the present step, coulombs
  real marker;  // time up to which charge is counted

  task automatic pump_until(input real time_ns);
    charge = charge + real'(pump) * real'(cp_scale) * UNIT_AMPS * (time_ns - marker) * 1e-9;
    marker = time_ns;
  endtask

  task automatic pfd_edge(input bit from_ref, input real time_ns);
    real width;
    pump_until(time_ns);
    if (!cp_en) return;
    if (pump == 0) begin
      pump = from_ref ? 1 : -1;
      if (from_ref) up_since = time_ns;
      else          down_since = time_ns;
    end else if ((pump == 1) != from_ref) begin
      width = from_ref ? time_ns - down_since : time_ns - up_since;
      pump  = 0;
      inwin <= #(time_ns + RESET_NS - $realtime) (width < WINDOW_NS);
    end
  endtask

  // TIME STEP

  initial begin
    real start;
    real stop;
    real mhz;
    real needed;
    real ref_edge;
    real decay;
    real current;
    real target;
    int  ratio;

    ref_clk = 1'b0;
    restart(0.9);
    forever begin
      start  = $realtime;
      stop   = start + STEP_NS;
      charge = 0.0;
      marker = start;
      mhz    = frequency_mhz();
      ratio  = div_m;

      if (!cp_en) begin
        pump  = 0;
        inwin = 1'b0;
      end

      // reference edge in this step
      if (!ref_stopped && next_ref_ns < stop) begin
        ref_clk <= #(next_ref_ns - start) 1'b1;
        ref_clk <= #(next_ref_ns - start + ref_period_ns / 2.0) 1'b0;
        last_ref_ns = next_ref_ns;
        ref_edge = next_ref_ns;
        next_ref_ns = next_ref_ns + ref_period_ns;
      end else begin
        ref_edge = -1.0;
        if (ref_stopped && next_ref_ns < stop) next_ref_ns = next_ref_ns + ref_period_ns;
      end

      // divider, /2 then /M
      if (div_rst) begin
        ring_cycles = 0.0;
        if (fb_high) begin
          fb_high = 1'b0;
          fb <= 1'b0;
        end
        if (ref_edge >= 0.0) pfd_edge(1'b1, ref_edge);
      end else begin
        needed = 2.0 * ratio - ring_cycles;
        if (mhz * 1e-3 * STEP_NS >= needed) begin
          // feedback edge inside the step; order it against the reference edge
          target = start + needed / (mhz * 1e-3);
          if (ref_edge >= 0.0 && ref_edge <= target) pfd_edge(1'b1, ref_edge);
          fb <= #(target - start) 1'b1;
          fb_high = 1'b1;
          last_fb_ns = target;
          pfd_edge(1'b0, target);
          if (ref_edge >= 0.0 && ref_edge > target) pfd_edge(1'b1, ref_edge);
          ring_cycles = ring_cycles + mhz * 1e-3 * STEP_NS - 2.0 * ratio;
        end else begin
          if (ref_edge >= 0.0) pfd_edge(1'b1, ref_edge);
          ring_cycles = ring_cycles + mhz * 1e-3 * STEP_NS;
        end
        if (fb_high && ring_cycles >= ratio && ring_cycles < 2.0 * ratio) begin
          fb_high = 1'b0;
          fb <= #(STEP_NS / 2.0) 1'b0;
        end
      end
      pump_until(stop);

      // filter: pump charge onto C2, R between vc and v1, DAC into both while preset
      vc = vc + charge / C2_FARADS;
      current = (vc - v1) / R_OHMS;
      vc = vc - current * STEP_NS * 1e-9 / C2_FARADS;
      v1 = v1 + current * STEP_NS * 1e-9 / C1_FARADS;
      if (preset) begin
        decay = $exp(-STEP_NS * 1e-9 / (DAC_OHMS * C2_FARADS));
        vc = table_vc[0][code] + (vc - table_vc[0][code]) * decay;
        decay = $exp(-STEP_NS * 1e-9 / (DAC_OHMS * C1_FARADS));
        v1 = table_vc[0][code] + (v1 - table_vc[0][code]) * decay;
      end
      // the pump cannot take vc past its rails
      if (vc < 0.0) vc = 0.0;
      if (vc > SUPPLY_VOLTS) vc = SUPPLY_VOLTS;

      #(STEP_NS);
    end
  end

endmodule
