// Late-rise stand-in

`timescale 1ns / 1ps

module ducaro_ctrl (
  input  logic       CLK_XO,
  input  logic       RST_N,
  input  logic       EN,
  input  logic [4:0] TRIM,
  input  logic       TRIM_WE,
  input  logic       AMP_OK,
  output logic [4:0] CODE,
  output logic       CLK,
  output logic       READY
);

  wire inner_clock;

  ducaro_ctrl_inner inner (
    .CLK_XO, .RST_N, .EN, .TRIM, .TRIM_WE, .AMP_OK, .CODE, .CLK (inner_clock), .READY
  );

  // Delay each rise by a tenth of a period
  assign #(2.5, 0) CLK = inner_clock;

endmodule
