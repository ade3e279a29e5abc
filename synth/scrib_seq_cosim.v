// scrib_seq's mapped netlist inside ngspice's d_cosim, which wants one input and one output vector

// Femtosecond precision, because ngspice's event times rounded to picoseconds come out as
// outputs scheduled before their inputs.
`timescale 1ns/1fs

// d_cosim gives the first node of each vector its most significant bit, so the bits run in the
// order of scrib_seq's pins from the top down.
module scrib_seq_cosim (
  input  wire [1:0] pins_in,
  output wire [2:0] pins_out
);

  scrib_seq mapped (
    .clk(pins_in[1]),
    .en(pins_in[0]),
    .bias_en(pins_out[2]),
    .clk_en(pins_out[1]),
    .preset(pins_out[0])
  );

endmodule
