// EN checks of the sequencer, included inside the modules of tb_scrib_seq and tb_scrib_logic
//
// The testbench declares clk, en, bias_en, clk_en, preset and PERIOD ahead of the include, fills
// offsets, and defines what only it can observe: check_powerdown(where), entered_powerdown(where),
// mark_activity(), check_no_activity(where) and mid_count_cycles(index).

  localparam int PHASES_EDGE = 17;
  localparam int RELEASE_EDGE = 33;

  int failures = 0;
  int edge_count = 0;
  int bias_en_edge = -1;
  int clk_en_edge = -1;
  int preset_edge = -1;
  int clk_en_rises = 0;
  int preset_falls = 0;
  bit reset_seen = 1'b0;
  real offsets[$];

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // edge bookkeeping
  always @(posedge clk) edge_count++;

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

  // EN low from a point of the period, then checked at once and while CLK runs
  task automatic fall(input real offset, input string where);
    @(posedge clk);
    #(offset) en = 1'b0;
    #0.01 check_powerdown(where);
    entered_powerdown(where);
    mark_activity();
    repeat (3) @(posedge clk);
    #1 check_powerdown({where, ", clocked"});
    check_no_activity(where);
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
    preset_falls = 0;
    en = 1'b1;
    repeat (45) @(posedge clk);
    #1;
    check(bias_en === 1'b1 && clk_en === 1'b1 && preset === 1'b0, $sformatf("%s: run outputs", where));
    check(bias_en_edge - start_edge == 1,
          $sformatf("%s: bias_en after %0d edges", where, bias_en_edge - start_edge));
    check(clk_en_edge - start_edge == PHASES_EDGE,
          $sformatf("%s: clk_en after %0d edges", where, clk_en_edge - start_edge));
    check(preset_edge - start_edge == RELEASE_EDGE,
          $sformatf("%s: preset released on edge %0d after EN", where, preset_edge - start_edge));
    check(preset_edge - bias_en_edge == RELEASE_EDGE - 1,
          $sformatf("%s: preset released %0d cycles after bias_en", where, preset_edge - bias_en_edge));
    check(preset_falls == 1, $sformatf("%s: preset fell %0d times", where, preset_falls));
  endtask

  // EN high for less than a period or two, which must leave the phases off and the preset on
  task automatic pulse(input real offset, input real width, input string where);
    @(posedge clk);
    #(offset);
    clk_en_rises = 0;
    preset_falls = 0;
    mark_activity();
    en = 1'b1;
    #(width) en = 1'b0;
    #0.01 check_powerdown(where);
    repeat (3) @(posedge clk);
    #1 check_powerdown({where, ", clocked"});
    check(preset_falls == 0, $sformatf("%s: preset released", where));
    check(clk_en_rises == 0, $sformatf("%s: clk_en rose", where));
    check_no_activity(where);
  endtask

  task automatic sweep_en();
    // EN rising and falling at every offset
    foreach (offsets[index]) begin
      wake(offsets[index], $sformatf("EN rising %.2f ns after CLK", offsets[index]));
      fall(offsets[index], $sformatf("EN falling %.2f ns after CLK, running", offsets[index]));
    end

    // EN falling mid-count, at a different count each time
    foreach (offsets[index]) begin
      @(posedge clk);
      #1 en = 1'b1;
      wait (bias_en === 1'b1);
      repeat (mid_count_cycles(index)) @(posedge clk);
      fall(offsets[index], $sformatf("EN falling %.2f ns after CLK, %0d cycles into the count",
                                     offsets[index], mid_count_cycles(index)));
    end

    // short EN pulses, under one period and under two
    foreach (offsets[index]) begin
      pulse(offsets[index], 0.2, $sformatf("0.2 ns pulse at %.2f ns", offsets[index]));
      pulse(offsets[index], PERIOD - 0.1, $sformatf("9.9 ns pulse at %.2f ns", offsets[index]));
      pulse(offsets[index], 2*PERIOD - 0.1, $sformatf("19.9 ns pulse at %.2f ns", offsets[index]));
    end

    // full count after all that
    wake(3.0, "wake after the sweeps");
    fall(1.0, "EN low after the sweeps");
  endtask
