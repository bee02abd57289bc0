// seq with one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module seq_cosim_wrap (
  input  logic [1:0] inputs,
  output logic [7:0] outputs
);

  // The first bit of each d_cosim vector lands on the most significant bit here.
  seq core (
    .CLK     (inputs[1]),
    .PD      (inputs[0]),
    .RST_INT (outputs[7]),
    .DVALID  (outputs[6]),
    .S0      (outputs[5]),
    .S1      (outputs[4]),
    .S2      (outputs[3]),
    .S3      (outputs[2]),
    .S4      (outputs[1]),
    .S5      (outputs[0])
  );

endmodule
