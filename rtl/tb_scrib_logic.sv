// Self-checking testbench of the sequencer inside the real-number model of the filter
`timescale 1ns/1fs

module tb_scrib_logic;

  localparam real PERIOD = 10.0;
  localparam real COMMON = 0.6;
  localparam real HELD = 0.1;

  real in_pin = COMMON + HELD;
  real out_pin;
  logic clk = 1'b0;
  logic en;
  logic phi1;
  logic phi2;

  wire bias_en = dut.sequencer.bias_en;
  wire clk_en = dut.sequencer.clk_en;
  wire preset = dut.sequencer.preset;

  int phase_starts = 0;
  int phase1_starts = 0;
  int phase_mark = 0;
  bit phases_allowed = 1'b0;

  scrib_model dut (
    .IN(in_pin),
    .CLK(clk),
    .EN(en),
    .OUT(out_pin),
    .phi1(phi1),
    .phi2(phi2)
  );

  always #(PERIOD/2) clk = ~clk;

  // a NaN is the one real that differs from itself
  function automatic bit is_number(input real value);
    return value == value;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  `include "tb_scrib_seq_checks.svh"

  // enable at each CLK edge
  // The sequencer's flops update after this block reads clk_en, so phases_allowed holds the
  // enable that the clock generator saw at the edge.
  always @(posedge clk) phases_allowed = clk_en === 1'b1;

  always @(posedge preset)
    check(en !== 1'b1, "preset rose while EN is high");

  // Phase 1 may start only after an edge at which clk_en was high, which allows the one whose
  // edge came before EN fell, as in the clock generator. Phase 2 needs clk_en at its own start.
  always @(posedge phi1) begin
    phase_starts++;
    phase1_starts++;
    check(phases_allowed, "phase 1 started without clk_en at its CLK edge");
  end

  always @(posedge phi2) begin
    phase_starts++;
    check(clk_en === 1'b1, "phase 2 started without clk_en");
  end

  // unknown outputs after the first reset
  always @(bias_en or clk_en or preset or phi1 or phi2 or out_pin or clk or en) begin
    if (reset_seen && ((^{bias_en, clk_en, preset, phi1, phi2}) === 1'bx || !is_number(out_pin))) begin
      failures++;
      $display("FAIL %0t: unknown output bias_en=%b clk_en=%b preset=%b phi1=%b phi2=%b OUT=%f",
               $time, bias_en, clk_en, preset, phi1, phi2, out_pin);
    end
  end

  // hooks of the shared checks
  task automatic check_powerdown(input string where);
    check(bias_en === 1'b0 && clk_en === 1'b0 && preset === 1'b1,
          $sformatf("%s: power-down outputs bias_en=%b clk_en=%b preset=%b", where, bias_en, clk_en, preset));
    check(out_pin == 0.0, $sformatf("%s: OUT at %f V, not at VSS", where, out_pin));
  endtask

  // A phase 1 that started at the edge before EN fell may still run, so we count from the middle of
  // the next period.
  task automatic entered_powerdown(input string where);
    @(posedge clk);
    #(PERIOD/2);
  endtask

  task automatic mark_activity();
    phase_mark = phase_starts;
  endtask

  task automatic check_no_activity(input string where);
    check(phase_starts == phase_mark, $sformatf("%s: %0d phases ran", where, phase_starts - phase_mark));
  endtask

  function automatic int mid_count_cycles(input int index);
    return 3 * index + 1;
  endfunction

  // OUT at the end of every phase 1 for 4 us after EN, with 100 mV held at IN. From 2 us on it
  // must stay within 1 mV of its settled level, which is 1 % of the step, as in the wake bench.
  task automatic settle();
    real samples[$];
    real times[$];
    real start;
    real final_level;
    real band;
    real last_out;
    int tail;
    int starts;

    @(posedge clk);
    #2.0;
    start = $realtime;
    en = 1'b1;
    while ($realtime - start < 4000.0) begin
      @(negedge phi1);
      samples.push_back(out_pin);
      times.push_back($realtime - start);
    end

    final_level = 0.0;
    tail = 0;
    foreach (samples[index])
      if (times[index] >= 3500.0) begin
        final_level += samples[index];
        tail++;
      end
    final_level /= tail;
    band = 0.01 * HELD;
    last_out = -1.0;
    foreach (samples[index])
      if (magnitude(samples[index] - final_level) > band)
        last_out = times[index];
    if (last_out < 0.0)
      $display("settled level %.6f V, every sample within %.1f mV of it", final_level, band * 1e3);
    else
      $display("settled level %.6f V, last sample outside %.1f mV of it at %.1f ns after EN",
               final_level, band * 1e3, last_out);
    check(last_out < 2000.0, $sformatf("OUT outside the band %.1f ns after EN", last_out));
    check(magnitude(final_level - in_pin) < 0.05,
          $sformatf("OUT settled at %.4f V with %.4f V at IN", final_level, in_pin));

    // phase 1 runs in every cycle once the preset is released
    @(posedge clk);
    #(PERIOD/2) starts = phase1_starts;
    repeat (100) @(posedge clk);
    #(PERIOD/2);
    check(phase1_starts - starts == 100, $sformatf("%0d phase 1 pulses in 100 cycles", phase1_starts - starts));
  endtask

  // watchdog
  // A fault that keeps phi1 from falling would leave the sampling loop hanging, so the run stops
  // at 200 us.
  initial begin
    #200000;
    failures++;
    $display("FAIL %0t: testbench stuck", $time);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    offsets = '{0.01, 0.05, 1.0, 2.5, 4.95, 5.0, 5.05, 7.5, 9.95, 9.99};

    // power-up and reset
    // EN starts unknown, so its first low is the reset that the flops see
    #0.5 en = 1'b0;
    #0.5 reset_seen = 1'b1;
    check_powerdown("reset");
    repeat (5) @(posedge clk);
    #1 check_powerdown("clocked reset");
    check(phase_starts == 0, "phases ran in power-down");

    // wake-up with 100 mV held at IN, then power-down
    settle();
    fall(3.0, "EN low after the wake-up");

    // EN edge sweeps
    sweep_en();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
