// vlnggen reorders top-level ports, so d_cosim sees one vector each way.
// Bit order follows the instance line, most significant bit first.

module vtia_sequencer_cosim (
  input  logic [3:0] inputs,
  output logic [4:0] outputs
);

  vtia_sequencer sequencer (
    .clk   (inputs[3]),
    .en    (inputs[2]),
    .win   (inputs[1]),
    .range (inputs[0]),
    .pre   (outputs[4]),
    .rel   (outputs[3]),
    .rfs   (outputs[2]),
    .rdy   (outputs[1]),
    .rng   (outputs[0])
  );

endmodule
