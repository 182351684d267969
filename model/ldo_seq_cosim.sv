// Wake sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim hands the nodes of each bracket to the vector MSB first, so the order of the ports
// in the instance line (EN CLK, then EN_BIAS EN_BG EN_EA SS_N PD READY) runs from the top bit.
module ldo_seq_cosim (
    input  logic [1:0] inputs,
    output logic [5:0] outputs
);

  ldo_seq sequencer (
      .EN     (inputs[1]),
      .CLK    (inputs[0]),
      .EN_BIAS(outputs[5]),
      .EN_BG  (outputs[4]),
      .EN_EA  (outputs[3]),
      .SS_N   (outputs[2]),
      .PD     (outputs[1]),
      .READY  (outputs[0])
  );

endmodule
