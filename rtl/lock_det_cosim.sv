// Lock detector behind one input vector and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps
module lock_det_cosim (
  input  logic [2:0] inputs,  // refclk, vcoclk, en from the first bridge input on
  output logic [0:0] outputs  // locked
);

  lock_det detector (
    .refclk(inputs[2]),
    .vcoclk(inputs[1]),
    .en(inputs[0]),
    .locked(outputs[0])
  );

endmodule
