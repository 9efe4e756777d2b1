// Ducaro control logic for d_cosim

`timescale 1ns / 1ps

module ducaro_ctrl_cosim (inputs, outputs);

  input  wire [9:0] inputs;
  output wire [6:0] outputs;

  // Unpack the pins in the order of the instance line
  ducaro_ctrl control (
    .CLK_XO  (inputs[9]),
    .RST_N   (inputs[8]),
    .EN      (inputs[7]),
    .TRIM    (inputs[6:2]),
    .TRIM_WE (inputs[1]),
    .AMP_OK  (inputs[0]),
    .CODE    (outputs[6:2]),
    .CLK     (outputs[1]),
    .READY   (outputs[0])
  );

endmodule
