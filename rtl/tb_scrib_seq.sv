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

  scrib_seq dut (
    .clk(clk),
    .en(en),
    .bias_en(bias_en),
    .clk_en(clk_en),
    .preset(preset)
  );

  always #(PERIOD/2) clk = ~clk;

  `include "tb_scrib_seq_checks.svh"

  int powerdown_clocks = 0;
  int gated_edges = 0;
  int counter_moves = 0;

  // flop activity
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

  // hooks of the shared checks
  task automatic check_powerdown(input string where);
    check(bias_en === 1'b0 && clk_en === 1'b0 && preset === 1'b1,
          $sformatf("%s: power-down outputs bias_en=%b clk_en=%b preset=%b", where, bias_en, clk_en, preset));
  endtask

  task automatic entered_powerdown(input string where);
    check(dut.count === 5'd0 && dut.released === 1'b0, $sformatf("%s: flops cleared", where));
  endtask

  task automatic mark_activity();
    powerdown_clocks = 0;
  endtask

  task automatic check_no_activity(input string where);
    check(powerdown_clocks == 0,
          $sformatf("%s: %0d clock edges reached the flops in power-down", where, powerdown_clocks));
  endtask

  function automatic int mid_count_cycles(input int index);
    return index % 32;
  endfunction

  task automatic finish_run();
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "scrib_seq testbench failed");
    $finish;
  endtask

  // watchdog
  // A fault that keeps clk_en low would leave the waits for it hanging, so the run stops at 100 us
  // (the whole sequence takes 41.8 us).
  initial begin
    #100000;
    failures++;
    $display("FAIL %0t: testbench stuck", $time);
    finish_run();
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

    // EN edge sweeps
    sweep_en();

    // EN falling just before the release edge
    @(posedge clk);
    en = 1'b1;
    wait (bias_en === 1'b1);
    repeat (31) @(posedge clk);
    #(PERIOD - 0.05);
    check(preset === 1'b1 && clk_en === 1'b1, "preset held up to the release edge");
    en = 1'b0;
    #0.01 check_powerdown("EN low just before release");
    #1 check(preset === 1'b1, "preset stayed asserted");

    finish_run();
  end

endmodule
