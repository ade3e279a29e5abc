// Self-checking testbench of the sequencer inside the real-number model of the filter
`timescale 1ns/1fs

module tb_scrib_logic;

  localparam real PERIOD = 10.0;
  localparam real COMMON = 0.6;
  localparam real HELD = 0.1;
  localparam int PHASES_EDGE = 17;
  localparam int RELEASE_EDGE = 33;

  real in_pin = COMMON + HELD;
  real out_pin;
  logic clk = 1'b0;
  logic en;
  logic phi1;
  logic phi2;

  wire bias_en = dut.sequencer.bias_en;
  wire clk_en = dut.sequencer.clk_en;
  wire preset = dut.sequencer.preset;

  int failures = 0;
  int edge_count = 0;
  int bias_en_edge = -1;
  int clk_en_edge = -1;
  int preset_edge = -1;
  int clk_en_rises = 0;
  int preset_falls = 0;
  int phase_starts = 0;
  int phase1_starts = 0;
  bit reset_seen = 1'b0;
  bit phases_allowed = 1'b0;
  real offsets[$];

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

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // edge bookkeeping
  // The sequencer's flops update after this block reads clk_en, so phases_allowed holds the
  // enable that the clock generator saw at the edge.
  always @(posedge clk) begin
    edge_count++;
    phases_allowed = clk_en === 1'b1;
  end

  always @(posedge bias_en) bias_en_edge = edge_count;

  always @(posedge clk_en) begin
    clk_en_edge = edge_count;
    clk_en_rises++;
    check(clk === 1'b1, "clk_en rose while clk is low");
  end

  always @(negedge preset) begin
    preset_edge = edge_count;
    preset_falls++;
    check(clk === 1'b1, "preset released while clk is low");
  end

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

  task automatic check_powerdown(input string where);
    check(bias_en === 1'b0 && clk_en === 1'b0 && preset === 1'b1,
          $sformatf("%s: power-down outputs bias_en=%b clk_en=%b preset=%b", where, bias_en, clk_en, preset));
    check(out_pin == 0.0, $sformatf("%s: OUT at %f V, not at VSS", where, out_pin));
  endtask

  // EN low from a point of the period; past the phase in flight nothing may switch
  task automatic fall(input real offset, input string where);
    int starts;
    @(posedge clk);
    #(offset) en = 1'b0;
    #0.01 check_powerdown(where);
    @(posedge clk);
    #(PERIOD/2);
    starts = phase_starts;
    repeat (3) @(posedge clk);
    #1 check_powerdown({where, ", clocked"});
    check(phase_starts == starts, $sformatf("%s: %0d phases in power-down", where, phase_starts - starts));
  endtask

  // EN high from a point of the period, then the wake sequence up to a few cycles after release
  task automatic wake(input real offset, input string where);
    int start_edge;
    @(posedge clk);
    #(offset);
    start_edge = edge_count;
    bias_en_edge = -1;
    clk_en_edge = -1;
    preset_edge = -1;
    preset_falls = 0;
    en = 1'b1;
    repeat (RELEASE_EDGE + 5) @(posedge clk);
    #1;
    check(bias_en === 1'b1 && clk_en === 1'b1 && preset === 1'b0, $sformatf("%s: run outputs", where));
    check(bias_en_edge - start_edge == 1,
          $sformatf("%s: bias_en after %0d edges", where, bias_en_edge - start_edge));
    check(clk_en_edge - start_edge == PHASES_EDGE,
          $sformatf("%s: clk_en after %0d edges", where, clk_en_edge - start_edge));
    check(preset_edge - bias_en_edge == 32,
          $sformatf("%s: preset released %0d cycles after bias_en", where, preset_edge - bias_en_edge));
    check(preset_falls == 1, $sformatf("%s: preset fell %0d times", where, preset_falls));
  endtask

  // EN high for less than a period or two, which must leave the phases off and the preset on
  task automatic pulse(input real offset, input real width, input string where);
    int starts;
    @(posedge clk);
    #(offset);
    clk_en_rises = 0;
    preset_falls = 0;
    starts = phase_starts;
    en = 1'b1;
    #(width) en = 1'b0;
    #0.01 check_powerdown(where);
    repeat (3) @(posedge clk);
    #1 check_powerdown({where, ", clocked"});
    check(preset_falls == 0, $sformatf("%s: preset released", where));
    check(clk_en_rises == 0, $sformatf("%s: clk_en rose", where));
    check(phase_starts == starts, $sformatf("%s: %0d phases ran", where, phase_starts - starts));
  endtask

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

    // EN rising and falling at points of the period
    foreach (offsets[index]) begin
      wake(offsets[index], $sformatf("EN rising %.2f ns after CLK", offsets[index]));
      fall(offsets[index], $sformatf("EN falling %.2f ns after CLK, running", offsets[index]));
    end

    // EN falling mid-count, before and after the phases start
    foreach (offsets[index]) begin
      @(posedge clk);
      #1 en = 1'b1;
      wait (bias_en === 1'b1);
      repeat (3 * index + 1) @(posedge clk);
      fall(offsets[index], $sformatf("EN falling %.2f ns after CLK, %0d cycles into the count",
                                     offsets[index], 3 * index + 1));
    end

    // short EN pulses, under one period and under two
    foreach (offsets[index]) begin
      pulse(offsets[index], 0.2, $sformatf("0.2 ns pulse at %.2f ns", offsets[index]));
      pulse(offsets[index], PERIOD - 0.1, $sformatf("9.9 ns pulse at %.2f ns", offsets[index]));
      pulse(offsets[index], 2*PERIOD - 0.1, $sformatf("19.9 ns pulse at %.2f ns", offsets[index]));
    end

    // the sequencer recovers from all that
    wake(3.0, "wake after the sweeps");
    fall(1.0, "EN low after the sweeps");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
