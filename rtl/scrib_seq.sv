// Power-up sequencer of the SCRIB filter. EN low clears every flop at once and closes the clock
// gate, so a running CLK draws nothing in power-down. A rising EN passes two synchroniser flops,
// the first raising bias_en and the second giving clk_en. A 5-bit counter then holds the preset
// for 32 CLK cycles after bias_en, releases it on a rising CLK edge (the start of phase 1) and
// closes the clock gate again.
module scrib_seq (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic clk_en,
  output logic preset
);

  logic gated_clk;
  logic en_meta;
  logic en_sync;
  logic [4:0] count;
  logic released;

  // clock gate
  // The kit's latch-based gate passes whole CLK pulses from the first rising edge after EN goes
  // high up to the edge that releases the preset.
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(en & ~released));

  // synchroniser
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // preset counter
  // The count reaches 31 on the 31st edge after bias_en, and the next edge sets released. Until
  // bias_en the count holds its cleared value, so the end of the reset can't disturb it.
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      count <= '0;
      released <= 1'b0;
    end else begin
      if (en_meta)
        count <= count + 5'd1;
      released <= released | (&count);
    end
  end

  assign bias_en = en_meta;
  assign clk_en = en_sync;
  assign preset = ~released;

endmodule
