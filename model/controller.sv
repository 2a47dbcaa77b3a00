// Controller with one-bit ports, in the order that the model's d_cosim instance connects them.
`timescale 1ns / 1ps

module flashlock_ctrl_cosim (
    input  logic clk, rst_n, we, addr1, addr0,
    input  logic wdata7, wdata6, wdata5, wdata4, wdata3, wdata2, wdata1, wdata0,
    input  logic fb, inwin,
    output logic locked, bias_en, cp_en,
    output logic scale5, scale4, scale3, scale2, scale1, scale0,
    output logic preset, code2, code1, code0, band1, band0,
    output logic m3, m2, m1, m0, div_rst, sel_ref
);

  logic [7:0] rdata;
  logic [5:0] cp_scale;
  logic [2:0] code;
  logic [1:0] band;
  logic [3:0] div_m;

  flashlock_ctrl ctrl (
      .clk, .rst_n, .we, .addr({addr1, addr0}),
      .wdata({wdata7, wdata6, wdata5, wdata4, wdata3, wdata2, wdata1, wdata0}),
      .rdata, .locked, .fb, .inwin, .bias_en, .cp_en, .cp_scale, .preset, .code, .band, .div_m,
      .div_rst, .sel_ref
  );

  assign {scale5, scale4, scale3, scale2, scale1, scale0} = cp_scale;
  assign {code2, code1, code0} = code;
  assign {band1, band0} = band;
  assign {m3, m2, m1, m0} = div_m;

endmodule
