// Self-checking testbench of scrib_seq, for the RTL and the mapped netlist alike, so it probes only
// the nets that both keep (gated_clk, count, released)
`timescale 1ns/1ps

module tb_scrib_seq;

  localparam real PERIOD = 10.0;
  localparam int FINE_OFFSETS = 40;

  logic clk = 1'b0;
  logic en = 1'b1;
  wire bias_en;
  wire clk_en;
  wire preset;

  int failures = 0;
  int edge_count = 0;
  int bias_en_edge = -1;
  int clk_en_edge = -1;
  int preset_edge = -1;
  int clk_en_rises = 0;
  int preset_falls = 0;
  int powerdown_clocks = 0;
  int gated_edges = 0;
  int counter_moves = 0;
  bit reset_seen = 1'b0;
  real offsets[$];

  scrib_seq dut (
    .clk(clk),
    .en(en),
    .bias_en(bias_en),
    .clk_en(clk_en),
    .preset(preset)
  );

  always #(PERIOD/2) clk = ~clk;

  // edge bookkeeping
  always @(posedge clk) edge_count++;
  always @(posedge bias_en) bias_en_edge = edge_count;
  always @(posedge clk_en) begin
    clk_en_edge = edge_count;
    clk_en_rises++;
    if (clk !== 1'b1) begin
      failures++;
      $display("FAIL %0t: clk_en rose while clk is low", $time);
    end
  end
  always @(negedge preset) begin
    preset_edge = edge_count;
    preset_falls++;
    if (clk !== 1'b1) begin
      failures++;
      $display("FAIL %0t: preset released while clk is low", $time);
    end
  end
  always @(posedge dut.gated_clk) begin
    gated_edges++;
    if (en === 1'b0)
      powerdown_clocks++;
  end
  always @(dut.count or dut.released) counter_moves++;

  // unknown outputs after the first reset
  always @(bias_en or clk_en or preset or clk or en) begin
    if (reset_seen && ($isunknown(bias_en) || $isunknown(clk_en) || $isunknown(preset))) begin
      failures++;
      $display("FAIL %0t: unknown output bias_en=%b clk_en=%b preset=%b", $time, bias_en, clk_en, preset);
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  task automatic check_powerdown(input string where);
    check(bias_en === 1'b0 && clk_en === 1'b0 && preset === 1'b1,
          $sformatf("%s: power-down outputs bias_en=%b clk_en=%b preset=%b", where, bias_en, clk_en, preset));
  endtask

  // EN low from a point of the period, then checked at once and while CLK runs
  task automatic fall(input real offset, input string where);
    @(posedge clk);
    #(offset) en = 1'b0;
    #0.01 check_powerdown(where);
    check(dut.count === 5'd0 && dut.released === 1'b0, $sformatf("%s: flops cleared", where));
    powerdown_clocks = 0;
    repeat (3) @(posedge clk);
    #1 check_powerdown({where, ", clocked"});
    check(powerdown_clocks == 0, $sformatf("%s: %0d clock edges reached the flops", where, powerdown_clocks));
  endtask

  // EN high from a point of the period, then the whole wake sequence
  task automatic wake(input real offset, input string where);
    int start_edge;
    @(posedge clk);
    #(offset);
    start_edge = edge_count;
    bias_en_edge = -1;
    clk_en_edge = -1;
    preset_edge = -1;
    en = 1'b1;
    repeat (45) @(posedge clk);
    #1;
    check(clk_en === 1'b1 && bias_en === 1'b1 && preset === 1'b0, $sformatf("%s: run outputs", where));
    check(bias_en_edge - start_edge == 1,
          $sformatf("%s: bias_en after %0d edges", where, bias_en_edge - start_edge));
    check(clk_en_edge - start_edge == 17,
          $sformatf("%s: clk_en after %0d edges", where, clk_en_edge - start_edge));
    check(preset_edge - start_edge == 33,
          $sformatf("%s: preset released on edge %0d after EN", where, preset_edge - start_edge));
  endtask

  // EN high for less than a period or two, which must leave the phases off and the preset on
  task automatic pulse(input real offset, input real width, input string where);
    @(posedge clk);
    #(offset);
    clk_en_rises = 0;
    preset_falls = 0;
    en = 1'b1;
    #(width) en = 1'b0;
    #0.01 check_powerdown(where);
    repeat (3) @(posedge clk);
    #1 check_powerdown({where, ", clocked"});
    check(preset_falls == 0, $sformatf("%s: preset released", where));
    check(clk_en_rises == 0, $sformatf("%s: clk_en rose", where));
  endtask

  // watchdog
  // A fault that keeps clk_en low would leave the waits for it hanging, so the run stops at 100 us
  // (the whole sequence takes 41.8 us).
  initial begin
    #100000;
    failures++;
    $display("FAIL %0t: testbench stuck", $time);
    $display("failures = %0d", failures);
    $fatal(1, "scrib_seq testbench failed");
  end

  initial begin
    // offsets from a rising CLK edge, a coarse sweep plus points 10 ps and 50 ps from each edge
    for (int step = 0; step < FINE_OFFSETS; step++)
      offsets.push_back((step + 0.5) * PERIOD / FINE_OFFSETS);
    offsets.push_back(0.01);
    offsets.push_back(0.05);
    offsets.push_back(PERIOD/2 - 0.05);
    offsets.push_back(PERIOD/2 - 0.01);
    offsets.push_back(PERIOD/2 + 0.01);
    offsets.push_back(PERIOD/2 + 0.05);
    offsets.push_back(PERIOD - 0.05);
    offsets.push_back(PERIOD - 0.01);

    // power-up and reset
    // EN starts high, so its falling edge is the first reset the flops see
    #0.5 en = 1'b0;
    #0.5 reset_seen = 1'b1;
    check_powerdown("reset");
    powerdown_clocks = 0;
    repeat (3) @(posedge clk);
    check_powerdown("clocked reset");
    check(powerdown_clocks == 0, "clock reached the flops in power-down");

    // counter stopped after release
    wake(2.0, "wake");
    counter_moves = 0;
    gated_edges = 0;
    repeat (20) @(posedge clk);
    check(counter_moves == 0, $sformatf("counter moved %0d times after release", counter_moves));
    check(gated_edges == 0, $sformatf("%0d clock edges reached the flops after release", gated_edges));
    check(dut.released === 1'b1 && bias_en === 1'b1 && clk_en === 1'b1, "state held after release");
    fall(1.0, "EN low after release");

    // EN rising and falling at every point of the period
    foreach (offsets[index]) begin
      wake(offsets[index], $sformatf("EN rising %.2f ns after CLK", offsets[index]));
      fall(offsets[index], $sformatf("EN falling %.2f ns after CLK, running", offsets[index]));
    end

    // EN falling mid-count, a different count each time
    foreach (offsets[index]) begin
      @(posedge clk);
      #1 en = 1'b1;
      wait (bias_en === 1'b1);
      repeat (index % 32) @(posedge clk);
      fall(offsets[index], $sformatf("EN falling %.2f ns after CLK, %0d cycles into the count",
                                     offsets[index], index % 32));
    end

    // short EN pulses, under one period and under two
    foreach (offsets[index]) begin
      pulse(offsets[index], 0.2, $sformatf("0.2 ns pulse at %.2f ns", offsets[index]));
      pulse(offsets[index], PERIOD - 0.1, $sformatf("9.9 ns pulse at %.2f ns", offsets[index]));
      pulse(offsets[index], 2*PERIOD - 0.1, $sformatf("19.9 ns pulse at %.2f ns", offsets[index]));
    end

    // full count after all that, and EN falling just before the release edge
    wake(3.0, "wake after the sweeps");
    fall(1.0, "EN low after the sweeps");
    @(posedge clk);
    en = 1'b1;
    wait (bias_en === 1'b1);
    repeat (31) @(posedge clk);
    #(PERIOD - 0.05);
    check(preset === 1'b1 && clk_en === 1'b1, "preset held up to the release edge");
    en = 1'b0;
    #0.01 check_powerdown("EN low just before release");
    #1 check(preset === 1'b1, "preset stayed asserted");

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "scrib_seq testbench failed");
    $finish;
  end

endmodule
