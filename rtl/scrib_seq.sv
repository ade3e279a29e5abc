// Power-up sequencer of the SCRIB filter. EN low clears every flop at once and closes the clock
// gate, so a running CLK draws nothing in power-down. A rising EN raises bias_en on the first
// CLK edge, and a 5-bit counter then starts the phases (clk_en) 16 cycles later, once the
// amplifier has brought OUT up, and releases the preset 32 cycles after bias_en on a rising CLK
// edge (the start of phase 1), which closes the clock gate again.
module scrib_seq (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic clk_en,
  output logic preset
);

  logic gated_clk;
  logic en_meta;
  logic [4:0] count;
  logic phases_on;
  logic released;

  // clock gate
  // The kit's latch-based gate passes whole CLK pulses from the first rising edge after EN goes
  // high up to the edge that releases the preset.
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(en & ~released));

  // synchroniser
  // The counter's low bit is the second stage: while the count is cleared, en_meta decides only
  // count[0], and every later decision reads count.
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en)
      en_meta <= 1'b0;
    else
      en_meta <= 1'b1;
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

  // phase enable
  // OUT needs up to 80 ns after EN to reach 0.5 V, and three of the switches take their bootstrap
  // charge from it, so the phases start at count 15 (160 ns after bias_en) and still run for 16
  // cycles before the release.
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en)
      phases_on <= 1'b0;
    else
      phases_on <= phases_on | (count == 5'd15);
  end

  assign bias_en = en_meta;
  assign clk_en = phases_on;
  assign preset = ~released;

endmodule
