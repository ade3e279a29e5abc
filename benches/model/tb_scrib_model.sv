// Testbench of the real-number model: drives IN, CLK and EN from plusargs and writes IN and OUT
// at the end of every phase 1
`timescale 1ns/1fs

module tb_scrib_model;

  localparam real PERIOD = 10.0;
  localparam real TWO_PI = 6.283185307179586;

  real stop, level, step, step_at, step_end, tone, tone_frequency, tone_phase, in_step;
  real en_at, en_period, en_on;
  string samples;
  int file;

  real in_pin = 0.6;
  real out_pin;
  logic clk = 1'b0;
  logic en;
  logic phi1;
  logic phi2;

  scrib_model dut (
    .IN(in_pin),
    .CLK(clk),
    .EN(en),
    .OUT(out_pin),
    .phi1(phi1),
    .phi2(phi2)
  );

  task automatic get(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "tb_scrib_model: no value for +%s", name);
  endtask

  function automatic real drive(input real t);
    real value;
    value = level + tone * $sin(TWO_PI * tone_frequency * t * 1e-9 + tone_phase);
    if (t >= step_at * 1e9 && t < step_end * 1e9)
      value += step;
    return value;
  endfunction

  initial begin
    get("stop", stop);
    get("level", level);
    get("step", step);
    get("step_at", step_at);
    get("step_end", step_end);
    get("tone", tone);
    get("tone_frequency", tone_frequency);
    get("tone_phase", tone_phase);
    get("in_step", in_step);
    get("en_at", en_at);
    get("en_period", en_period);
    get("en_on", en_on);
    if (!$value$plusargs("samples=%s", samples))
      $fatal(1, "tb_scrib_model: no value for +samples");
    file = $fopen(samples, "w");
    if (file == 0)
      $fatal(1, "tb_scrib_model: can't write %s", samples);
    $fdisplay(file, "# time_s in_v out_v at the end of each phase 1");
    in_pin = drive(0.0);
    #(stop * 1e9);
    $fclose(file);
    $finish;
  end

  always #(PERIOD / 2) clk = ~clk;

  // IN, on a grid and at the step's edges
  initial begin
    #0.001;
    forever begin
      #(in_step * 1e9);
      in_pin = drive($realtime);
    end
  end
  initial begin
    #0.001;
    if (step != 0.0) begin
      #(step_at * 1e9 - $realtime);
      in_pin = drive($realtime);
      #(step_end * 1e9 - $realtime);
      in_pin = drive($realtime);
    end
  end

  // EN starts unknown and falls at once, which clears the sequencer as at power-up
  initial begin
    #0.001 en = 1'b0;
    #(en_at * 1e9 - $realtime) en = 1'b1;
    if (en_period > 0.0)
      forever begin
        #(en_on * 1e9) en = 1'b0;
        #((en_period - en_on) * 1e9) en = 1'b1;
      end
  end

  always @(negedge phi1)
    $fdisplay(file, "%.6e %.9f %.9f", $realtime * 1e-9, in_pin, out_pin);

endmodule
