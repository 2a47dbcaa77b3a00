// Control logic of the PLL: start-up, calibration, flash preset, lock detection and registers.
`timescale 1ns / 1ps

module flashlock_ctrl (
    input  logic       clk,       // reference, 50 MHz
    input  logic       rst_n,     // asynchronous assert, synchronous release inside
    input  logic       we,        // register write, sampled on clk
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,     // register addr, combinational
    output logic       locked,
    input  logic       fb,        // feedback clock from divm (fout / 2M); calibration counter clock
    input  logic       inwin,     // lock-window sampler from the PFD, high when in window
    output logic       bias_en,
    output logic       cp_en,     // pump and PFD enable
    output logic [5:0] cp_scale,
    output logic       preset,    // DAC on and its TGs to vc and v1 closed (the top ties DAC en and preset together)
    output logic [2:0] code,      // DAC code
    output logic [1:0] band,
    output logic [3:0] div_m,
    output logic       div_rst,
    output logic       sel_ref    // output select to the buf's bypass pin: 1 puts ref on clk_out
);

  // SEQUENCE TIMING, REFERENCE CYCLES

  localparam logic [8:0] BIAS_CYCLES        = 9'd256;
  localparam logic [8:0] SETTLE_CYCLES      = 9'd16;
  localparam logic [8:0] BAND_SETTLE_CYCLES = 9'd32;   // first code after a band change
  localparam logic [8:0] RESTART_CYCLES     = 9'd4;    // divider held at the start of every settle
  localparam logic [8:0] WINDOW_CYCLES      = 9'd160;
  localparam logic [8:0] CLOSE_CYCLES       = 9'd8;    // count read after the feedback domain drops enable
  localparam logic [8:0] ENCODE_CYCLES      = 9'd2;
  localparam logic [8:0] PRESET_CYCLES      = 9'd32;
  localparam logic [4:0] LOCK_CYCLES        = 5'd16;
  localparam logic [1:0] UNLOCK_CYCLES      = 2'd3;    // four, counted from zero
  localparam logic [8:0] DIVIDE_STEPS       = 9'd14;   // one a cycle, after two cycles of operands

  // CALIBRATION CONSTANTS

  localparam logic [3:0] CAL_M       = 4'd5;
  localparam logic [9:0] HIGH_TARGET = 10'd320;  // 32 M at M = 10
  localparam logic [9:0] LOW_TARGET  = 10'd160;  // 32 M at M = 5

  // Without a usable table the loop is released from code 3, the lower of the two middle
  // codes. A band kept because its code 0 counted above 160 is too fast, and the lower code
  // keeps the ring and the divider further from their speed limits. The pump covers the rest.
  localparam logic [2:0] FALLBACK_CODE = 3'd3;

  typedef enum logic [2:0] {
    BIAS_SETTLE, BAND_SEARCH, CALIBRATE, ENCODE, PRESET, TRACK
  } state_t;

  typedef enum logic [1:0] {SETTLE, COUNT, CLOSE} phase_t;

  // STATE

  logic            rst_sync_n;
  state_t          state;
  phase_t          phase;
  logic [8:0]      timer;
  logic            settle_long;
  logic [7:0][9:0] cal_table;
  logic [4:0]      inwin_count;
  logic [1:0]      outwin_count;
  logic            sel_ref_hold;
  logic            recalibrate_pending;
  logic            count_clear_n;
  logic            count_enable;

  // REGISTER FILE

  logic [3:0] m;
  logic       bypass;
  logic       band_override;
  logic [1:0] band_register;
  logic       lost_lock;
  logic       cal_done;
  logic       cal_fail;
  logic       bad_m;
  logic [2:0] last_code;
  logic       ready;
  logic       write_dropped;

  // PUMP SCALE DIVIDER

  logic [9:0]  remainder;
  logic [5:0]  quotient;
  logic        overflow;
  logic [17:0] numerator;
  logic [9:0]  delta;
  logic [9:0]  divisor;
  logic [13:0] dividend;
  logic [10:0] shifted;

  // SUBMODULES

  // cal_count crosses into the reference domain unsynchronised. It is read only at the end of
  // CLOSE, eight cycles after enable fell, when a feedback clock of 30 MHz or more has long
  // stopped counting, so the bus is stable when it is sampled.

  logic [9:0] cal_count;
  logic       inwin_sync;
  logic       feedback_seen;
  logic [2:0] flash_code;

  reset_sync reset_sync (.clk, .rst_n, .rst_sync_n);

  sync_bit inwin_synchroniser (.clk, .rst_n(rst_sync_n), .level(inwin), .level_sync(inwin_sync));

  feedback_monitor feedback_monitor (.clk, .rst_n(rst_sync_n), .fb, .edge_seen(feedback_seen));

  cal_counter cal_counter (.fb, .clear_n(count_clear_n), .enable(count_enable), .count(cal_count));

  flash_encoder flash_encoder (
      .clk, .rst_n(rst_sync_n), .counts(cal_table), .target({1'b0, m, 5'd0}), .code(flash_code)
  );

  pump_scale_table pump_scale_table (.code, .numerator);

  // WRITE DECODE

  logic ctrl_write;
  logic m_ok;
  logic hop_request;
  logic recalibrate_write;
  logic calibration_start;
  logic override_next;

  assign ctrl_write    = we && addr == 2'd0;
  assign m_ok          = wdata[3:0] >= 4'd5 && wdata[3:0] <= 4'd10;
  assign hop_request   = ctrl_write && m_ok && wdata[3:0] != m
                         && (state == ENCODE || state == PRESET || state == TRACK);
  assign override_next = ctrl_write ? wdata[5] : band_override;

  // Recalibrate during the bias settle is dropped, since calibration follows anyway. Otherwise
  // the write edge selects ref and clears locked, and the sweep starts one cycle later.
  assign recalibrate_write = ctrl_write && wdata[6] && state != BIAS_SETTLE;
  assign calibration_start = (state == BIAS_SETTLE && timer == BIAS_CYCLES - 9'd1) || recalibrate_pending;

  // TABLE CHECKS

  logic measure_done;
  logic in_window;

  assign measure_done = phase == CLOSE && timer == CLOSE_CYCLES - 9'd1;

  // while locked, a reference cycle without a feedback edge is out of window, so a stopped ring drops lock
  assign in_window = inwin_sync && feedback_seen;

  // PUMP SCALE

  logic [21:0] product;
  logic [5:0]  fallback_scale;

  // round(M numerator / 256 delta) is floor(((M numerator + 128 delta) / 256) / delta).
  // The table lookup, the count step and the product would not fit one reference cycle at the
  // slow corner together, so the divisor and the dividend are registered in turn at the start of PRESET.
  assign product = 22'(div_m) * 22'(numerator) + 22'({divisor, 7'd0});

  // round(3.5 M), the loop factor at nominal gain
  always_comb begin
    case (m)
      4'd6:    fallback_scale = 6'd21;
      4'd7:    fallback_scale = 6'd25;
      4'd8:    fallback_scale = 6'd28;
      4'd9:    fallback_scale = 6'd32;
      4'd10:   fallback_scale = 6'd35;
      default: fallback_scale = 6'd18;
    endcase
  end

  // Divisor: count step around the code, one code each side or the one inside at an end.
  // During calibration low_code is the code below, the count the new one must exceed.
  logic [2:0] low_code;
  logic [2:0] high_code;

  assign low_code  = code == 3'd0 ? 3'd0 : code - 3'd1;
  assign high_code = code == 3'd7 ? 3'd7 : code + 3'd1;
  assign delta     = cal_table[high_code] - cal_table[low_code];

  assign shifted = {remainder, dividend[13]};

  // SEQUENCER

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state         <= BIAS_SETTLE;
      phase         <= SETTLE;
      timer         <= 9'd0;
      settle_long   <= 1'b1;
      cal_table     <= '0;
      inwin_count   <= 5'd0;
      outwin_count  <= 2'd0;
      sel_ref_hold  <= 1'b1;
      recalibrate_pending <= 1'b0;
      count_clear_n <= 1'b0;
      count_enable  <= 1'b0;
      m             <= 4'd5;  // lowest frequency until software writes M
      bypass        <= 1'b0;
      band_override <= 1'b0;
      band_register <= 2'd0;
      lost_lock     <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      bad_m         <= 1'b0;
      last_code     <= 3'd0;
      remainder     <= 10'd0;
      quotient      <= 6'd0;
      overflow      <= 1'b0;
      divisor       <= 10'd0;
      dividend      <= 14'd0;
      locked        <= 1'b0;
      bias_en       <= 1'b0;
      cp_en         <= 1'b0;
      cp_scale      <= 6'd0;
      preset        <= 1'b0;
      code          <= 3'd0;
      band          <= 2'd0;
      div_m         <= CAL_M;
      div_rst       <= 1'b1;
    end else begin
      bias_en             <= 1'b1;
      recalibrate_pending <= recalibrate_write;

      // Register writes
      if (ctrl_write) begin
        bypass        <= wdata[4];
        band_override <= wdata[5];
        bad_m         <= !m_ok;
        if (m_ok) m <= wdata[3:0];
      end
      if (we && addr == 2'd1) band_register <= wdata[1:0];
      if (we && addr == 2'd2 && wdata[1]) lost_lock <= 1'b0;

      // Measurement phases, shared by band search and calibration
      if (state == BAND_SEARCH || state == CALIBRATE) begin
        timer <= timer + 9'd1;
        case (phase)
          SETTLE: begin
            if (timer == RESTART_CYCLES - 9'd1) begin
              div_rst       <= 1'b0;
              count_clear_n <= 1'b1;
            end
            if (timer == (settle_long ? BAND_SETTLE_CYCLES : SETTLE_CYCLES) - 9'd1) begin
              phase        <= COUNT;
              timer        <= 9'd0;
              count_enable <= 1'b1;
            end
          end
          COUNT: begin
            if (timer == WINDOW_CYCLES - 9'd1) begin
              phase        <= CLOSE;
              timer        <= 9'd0;
              count_enable <= 1'b0;
            end
          end
          default: ;
        endcase

        // next measurement, unless the step below leaves
        if (measure_done) begin
          phase         <= SETTLE;
          timer         <= 9'd0;
          settle_long   <= 1'b0;
          div_rst       <= 1'b1;
          count_clear_n <= 1'b0;
        end
      end

      // A recalibrate write edge only hands the output to ref, so the sequence holds for a cycle.
      if (!recalibrate_write) case (state)
        BIAS_SETTLE: timer <= timer + 9'd1;

        // Band search: code 7 of each band from the slowest, then code 0 of the first that reaches 320
        BAND_SEARCH: begin
          if (measure_done) begin
            if (code == 3'd7) begin
              if (cal_count >= HIGH_TARGET) begin
                code <= 3'd0;
              end else if (band == 2'd3) begin
                cal_fail <= 1'b1;
                cal_done <= 1'b1;
                state    <= ENCODE;
                timer    <= 9'd0;
              end else begin
                band        <= band + 2'd1;
                settle_long <= 1'b1;
              end
            end else if (cal_count <= LOW_TARGET) begin
              state       <= CALIBRATE;
              settle_long <= 1'b1;
            end else begin
              cal_fail <= 1'b1;
              cal_done <= 1'b1;
              state    <= ENCODE;
              timer    <= 9'd0;
            end
          end
        end

        // Calibration: c0 to c7 in the chosen band, each count above the one before
        CALIBRATE: begin
          if (measure_done) begin
            cal_table[code] <= cal_count;
            if (code != 3'd0 && cal_count <= cal_table[low_code]) begin
              cal_fail <= 1'b1;
              cal_done <= 1'b1;
              state    <= ENCODE;
              timer    <= 9'd0;
            end else if (code != 3'd7) begin
              code <= code + 3'd1;
            end else begin
              cal_done <= 1'b1;
              state    <= ENCODE;
              timer    <= 9'd0;
            end
          end
        end

        // One cycle for the flash encoder's register, one for the code and scale
        ENCODE: begin
          timer <= timer + 9'd1;
          if (timer == ENCODE_CYCLES - 9'd1) begin
            code      <= cal_fail ? FALLBACK_CODE : flash_code;
            last_code <= cal_fail ? FALLBACK_CODE : flash_code;
            if (cal_fail) cp_scale <= fallback_scale;
            div_m     <= m;
            preset    <= 1'b1;
            state     <= PRESET;
            timer     <= 9'd0;
          end
        end

        // Pump scale by restoring division while the DAC presets, kept inside the six legs.
        // Release on a reference edge: preset, cp_en and div_rst change together.
        PRESET: begin
          timer <= timer + 9'd1;
          if (timer == 9'd0) begin
            remainder <= 10'd0;
            quotient  <= 6'd0;
            overflow  <= 1'b0;
            divisor   <= delta;
          end else if (timer == 9'd1) begin
            dividend  <= product[21:8];
          end else if (timer <= DIVIDE_STEPS + 9'd1) begin
            if (shifted >= {1'b0, divisor}) begin
              remainder <= 10'(shifted - {1'b0, divisor});
              quotient  <= {quotient[4:0], 1'b1};
            end else begin
              remainder <= shifted[9:0];
              quotient  <= {quotient[4:0], 1'b0};
            end
            dividend <= {dividend[12:0], 1'b0};
            overflow <= overflow | quotient[5];
          end else if (timer == DIVIDE_STEPS + 9'd2 && !cal_fail) begin
            cp_scale <= overflow ? 6'd63 : quotient == 6'd0 ? 6'd1 : quotient;
          end
          if (timer == PRESET_CYCLES - 9'd1) begin
            preset       <= 1'b0;
            cp_en        <= 1'b1;
            div_rst      <= 1'b0;
            state        <= TRACK;
            inwin_count  <= 5'd0;
            outwin_count <= 2'd0;
          end
        end

        // Lock counts from release; out-of-window cycles count only while locked
        TRACK: begin
          if (in_window) begin
            outwin_count <= 2'd0;
            if (!locked) begin
              if (inwin_count == LOCK_CYCLES - 5'd1) begin
                locked       <= 1'b1;
                sel_ref_hold <= 1'b0;
                inwin_count  <= 5'd0;
              end else begin
                inwin_count <= inwin_count + 5'd1;
              end
            end
          end else begin
            inwin_count <= 5'd0;
            if (locked) begin
              if (outwin_count == UNLOCK_CYCLES) begin
                locked       <= 1'b0;
                lost_lock    <= 1'b1;
                outwin_count <= 2'd0;
              end else begin
                outwin_count <= outwin_count + 2'd1;
              end
            end
          end
        end

        default: ;
      endcase

      // Hops and recalibration take precedence over the step above
      if (calibration_start) begin
        band          <= override_next ? band_register : 2'd0;
        code          <= override_next ? 3'd0 : 3'd7;
        phase         <= SETTLE;
        timer         <= 9'd0;
        settle_long   <= 1'b1;
        locked        <= 1'b0;
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        sel_ref_hold  <= 1'b1;
        cp_en         <= 1'b0;
        preset        <= 1'b1;
        div_m         <= CAL_M;
        div_rst       <= 1'b1;
        count_clear_n <= 1'b0;
        count_enable  <= 1'b0;
        if (override_next) state <= CALIBRATE;
        else               state <= BAND_SEARCH;
      end else if (recalibrate_write) begin
        locked       <= 1'b0;
        sel_ref_hold <= 1'b1;
      end else if (hop_request) begin
        state   <= ENCODE;
        timer   <= 9'd0;
        locked  <= 1'b0;
        cp_en   <= 1'b0;
        div_rst <= 1'b1;
      end
    end
  end

  // OUTPUT SELECT

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) sel_ref <= 1'b1;
    else             sel_ref <= sel_ref_hold || bypass || recalibrate_write;
  end

  // WRITE READINESS

  // Writes are taken once the reset synchroniser releases the logic. This flop alone is reset
  // by rst_n itself, so it can record writes made before then.
  assign ready = rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                  write_dropped <= 1'b0;
    else if (we && !ready)                       write_dropped <= 1'b1;
    else if (we && addr == 2'd2 && wdata[6])     write_dropped <= 1'b0;
  end

  // READ BACK

  always_comb begin
    case (addr)
      2'd0:    rdata = {2'b00, band_override, bypass, m};
      2'd1:    rdata = {6'd0, band_register};
      2'd2:    rdata = {1'b0, write_dropped, ready, bad_m, cal_fail, cal_done, lost_lock, locked};
      default: rdata = {3'd0, last_code, band};
    endcase
  end

endmodule
