// Real-number model of the SCRIB biquad at the level of its charges. The sequencer's own RTL
// wakes it and starts a two-phase clock with the clock generator's timing. At each phase's fall
// the charges of R1, R2, A and B move through the switches that the phase closed, each branch
// settling as exp(-t_on/tau), and OUT follows G(V_B) with the amplifier's time constant. Every
// figure comes in as a plusarg, so no source is edited for a corner.
`timescale 1ns/1fs

module scrib_model (
  input  real  IN,
  input  logic CLK,
  input  logic EN,
  output real  OUT,
  output logic phi1,
  output logic phi2
);

  localparam int R1 = 0;
  localparam int R2 = 1;
  localparam int A = 2;
  localparam int B = 3;
  localparam int NODES = 4;

  // parameters, in SI units
  real clk_to_phi1, phi1_on, nonoverlap_12, phi2_on;
  real gain_center, gain_0, gain_1, gain_2, gain_3, amp_tau, bias_settle;
  real ron_04, ron_06, ron_08, source_resistance, tap_in, tap_out;
  real c_r1, c_r2, c_a, c_b, c_out, c1;
  real c_in_r1, c_in_r2, c_in_a, c_in_b;
  real c_r1_r2, c_r1_a, c_r1_b, c_r1_out, c_r2_a, c_r2_b, c_r2_out, c_a_b, c_b_out;

  // capacitance of each floating node to VSS, IN, OUT and the others
  real c_ground [0:NODES-1];
  real c_input [0:NODES-1];
  real c_output [0:NODES-1];
  real c_node [0:NODES-1][0:NODES-1];
  real c_total [0:NODES-1];

  // state
  real charge [0:NODES-1];
  real level [0:NODES-1];
  real out_level;
  realtime out_time;
  real r1_track;
  realtime track_time;
  real in_held;
  realtime bias_time;
  logic en1;

  // what a phase does to each node: held at a level, or joined to another node by a switch
  logic held [0:NODES-1];
  real held_level [0:NODES-1];
  int closed_from [0:3];
  int closed_to [0:3];
  int closed_count;

  // solver, with the inverse of each arrangement of held nodes and closed switches
  localparam int CACHE = 16;
  real rhs [0:NODES-1];
  real settled [0:NODES-1];
  real inverse [0:CACHE*NODES*NODES-1];
  int cache_key [0:CACHE-1];
  int cached = 0;

  logic bias_en;
  logic clk_en;
  logic preset;

  scrib_seq sequencer (
    .clk(CLK),
    .en(EN),
    .bias_en(bias_en),
    .clk_en(clk_en),
    .preset(preset)
  );

  task automatic get(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "scrib_model: no value for +%s", name);
  endtask

  task automatic couple(input int first, input int second, input real value);
    c_node[first][second] = value;
    c_node[second][first] = value;
  endtask

  initial begin
    get("clk_to_phi1", clk_to_phi1);
    get("phi1_on", phi1_on);
    get("nonoverlap_12", nonoverlap_12);
    get("phi2_on", phi2_on);
    get("gain_center", gain_center);
    get("gain_0", gain_0);
    get("gain_1", gain_1);
    get("gain_2", gain_2);
    get("gain_3", gain_3);
    get("amp_tau", amp_tau);
    get("bias_settle", bias_settle);
    get("ron_04", ron_04);
    get("ron_06", ron_06);
    get("ron_08", ron_08);
    get("source_resistance", source_resistance);
    get("tap_in", tap_in);
    get("tap_out", tap_out);
    get("c_r1", c_r1);
    get("c_r2", c_r2);
    get("c_a", c_a);
    get("c_b", c_b);
    get("c_out", c_out);
    get("c1", c1);
    get("c_in_r1", c_in_r1);
    get("c_in_r2", c_in_r2);
    get("c_in_a", c_in_a);
    get("c_in_b", c_in_b);
    get("c_r1_r2", c_r1_r2);
    get("c_r1_a", c_r1_a);
    get("c_r1_b", c_r1_b);
    get("c_r1_out", c_r1_out);
    get("c_r2_a", c_r2_a);
    get("c_r2_b", c_r2_b);
    get("c_r2_out", c_r2_out);
    get("c_a_b", c_a_b);
    get("c_b_out", c_b_out);

    c_ground[R1] = c_r1;
    c_ground[R2] = c_r2;
    c_ground[A] = c_a;
    c_ground[B] = c_b;
    c_input[R1] = c_in_r1;
    c_input[R2] = c_in_r2;
    c_input[A] = c_in_a;
    c_input[B] = c_in_b;
    c_output[R1] = c_r1_out;
    c_output[R2] = c_r2_out;
    c_output[A] = c1;
    c_output[B] = c_b_out;
    for (int i = 0; i < NODES; i++)
      couple(i, i, 0.0);
    couple(R1, R2, c_r1_r2);
    couple(R1, A, c_r1_a);
    couple(R1, B, c_r1_b);
    couple(R2, A, c_r2_a);
    couple(R2, B, c_r2_b);
    couple(A, B, c_a_b);
    for (int i = 0; i < NODES; i++) begin
      c_total[i] = c_ground[i] + c_input[i] + c_output[i];
      for (int j = 0; j < NODES; j++)
        c_total[i] += c_node[i][j];
    end

    // every node starts at the common mode, as the transistor benches do, with OUT at VSS
    for (int i = 0; i < NODES; i++) begin
      level[i] = gain_center;
      held[i] = 1'b0;
    end
    out_level = 0.0;
    OUT = 0.0;
    out_time = 0.0;
    in_held = gain_center;
    r1_track = gain_center;
    track_time = 0.0;
    bias_time = 0.0;
    en1 = 1'b0;
    phi1 = 1'b0;
    phi2 = 1'b0;
    closed_count = 0;
    for (int i = 0; i < NODES; i++)
      charge[i] = node_charge(i, gain_center, 0.0);
  end

  // charge of a node, with every plate that it holds
  function real node_charge(input int node, input real vin, input real vout);
    real sum;
    sum = c_total[node] * level[node] - c_input[node] * vin - c_output[node] * vout;
    for (int j = 0; j < NODES; j++)
      sum -= c_node[node][j] * level[j];
    return sum;
  endfunction

  function automatic real gain(input real vb);
    real x;
    x = vb - gain_center;
    return gain_0 + gain_1 * x + gain_2 * x * x + gain_3 * x * x * x;
  endfunction

  // on-resistance, quadratic through the three measured levels
  function automatic real ron(input real v);
    return ron_04 * (v - 0.6) * (v - 0.8) / 0.08
         - ron_06 * (v - 0.4) * (v - 0.8) / 0.04
         + ron_08 * (v - 0.4) * (v - 0.6) / 0.08;
  endfunction

  function automatic real series(input real first, input real second);
    return first * second / (first + second);
  endfunction

  function automatic logic amplifier_on();
    return bias_en === 1'b1 && ($realtime - bias_time) * 1e-9 >= bias_settle;
  endfunction

  // OUT at this instant, from start at start_time with B held at vb since
  function automatic real out_after(input real vb, input real start, input realtime start_time);
    realtime since;
    real target;
    if (!amplifier_on())
      return 0.0;
    since = $realtime - start_time;
    if ($realtime - bias_time - bias_settle * 1e9 < since)
      since = $realtime - bias_time - bias_settle * 1e9;
    target = gain(vb);
    return target + (start - target) * $exp(-since * 1e-9 / amp_tau);
  endfunction

  // levels of the nodes from their charges, with held nodes and closed switches
  task solve_levels(input real vin, input real vout, input logic joined);
    int key, entry;
    key = 0;
    for (int i = 0; i < NODES; i++)
      if (held[i])
        key += 1 << i;
    if (joined)
      for (int k = 0; k < closed_count; k++)
        key += 1 << (4 + 4 * closed_from[k] + closed_to[k]);
    for (int i = 0; i < NODES; i++)
      rhs[i] = charge[i] + c_input[i] * vin + c_output[i] * vout;

    // a switch between floating nodes keeps their summed charge and sets them equal, and one
    // to a held node sets its other side
    if (joined)
      for (int k = 0; k < closed_count; k++)
        if (!held[closed_from[k]] && !held[closed_to[k]]) begin
          rhs[closed_to[k]] += rhs[closed_from[k]];
          rhs[closed_from[k]] = 0.0;
        end else if (!held[closed_from[k]])
          rhs[closed_from[k]] = held_level[closed_to[k]];
        else if (!held[closed_to[k]])
          rhs[closed_to[k]] = held_level[closed_from[k]];
    for (int i = 0; i < NODES; i++)
      if (held[i])
        rhs[i] = held_level[i];

    // Each arrangement of held nodes and closed switches has one matrix, so its inverse is
    // kept, because Icarus spends most of a run in the elimination otherwise.
    entry = -1;
    for (int e = 0; e < cached; e++)
      if (cache_key[e] == key)
        entry = e;
    if (entry < 0) begin
      if (cached == CACHE)
        $fatal(1, "scrib_model: more than %0d switch arrangements", CACHE);
      entry = cached;
      cached++;
      cache_key[entry] = key;
      invert(entry, joined);
    end
    for (int i = 0; i < NODES; i++) begin
      level[i] = 0.0;
      for (int j = 0; j < NODES; j++)
        level[i] += inverse[entry * NODES * NODES + i * NODES + j] * rhs[j];
    end
  endtask

  // inverse of the charge equations of an arrangement, by Gauss-Jordan elimination
  task invert(input int entry, input logic joined);
    real augmented [0:NODES-1][0:2*NODES-1];
    real pivot, factor, swap;
    int best;
    // the rows as solve_levels sets up their right-hand side
    for (int i = 0; i < NODES; i++)
      for (int j = 0; j < NODES; j++) begin
        augmented[i][j] = (i == j) ? c_total[i] : -c_node[i][j];
        augmented[i][NODES + j] = (i == j) ? 1.0 : 0.0;
      end
    if (joined)
      for (int k = 0; k < closed_count; k++)
        if (!held[closed_from[k]] && !held[closed_to[k]]) begin
          for (int j = 0; j < NODES; j++) begin
            augmented[closed_to[k]][j] += augmented[closed_from[k]][j];
            augmented[closed_from[k]][j] = 0.0;
          end
          augmented[closed_from[k]][closed_from[k]] = 1.0;
          augmented[closed_from[k]][closed_to[k]] = -1.0;
        end else if (!held[closed_from[k]])
          for (int j = 0; j < NODES; j++)
            augmented[closed_from[k]][j] = (j == closed_from[k]) ? 1.0 : 0.0;
        else if (!held[closed_to[k]])
          for (int j = 0; j < NODES; j++)
            augmented[closed_to[k]][j] = (j == closed_to[k]) ? 1.0 : 0.0;
    for (int i = 0; i < NODES; i++)
      if (held[i])
        for (int j = 0; j < NODES; j++)
          augmented[i][j] = (i == j) ? 1.0 : 0.0;


    for (int col = 0; col < NODES; col++) begin
      best = col;
      for (int i = col + 1; i < NODES; i++)
        if ((augmented[i][col] < 0 ? -augmented[i][col] : augmented[i][col])
            > (augmented[best][col] < 0 ? -augmented[best][col] : augmented[best][col]))
          best = i;
      for (int j = 0; j < 2 * NODES; j++) begin
        swap = augmented[col][j];
        augmented[col][j] = augmented[best][j];
        augmented[best][j] = swap;
      end
      pivot = augmented[col][col];
      for (int j = 0; j < 2 * NODES; j++)
        augmented[col][j] /= pivot;
      for (int i = 0; i < NODES; i++)
        if (i != col) begin
          factor = augmented[i][col];
          for (int j = 0; j < 2 * NODES; j++)
            augmented[i][j] -= factor * augmented[col][j];
        end
    end
    for (int i = 0; i < NODES; i++)
      for (int j = 0; j < NODES; j++)
        inverse[entry * NODES * NODES + i * NODES + j] = augmented[i][NODES + j];
  endtask

  // levels and OUT together: OUT follows B, and the couplings to OUT move the nodes
  // The levels are linear in OUT, so two solves give them for any OUT, and the loop through G
  // closes on B alone.
  task solve_with_output(input real vin, input logic joined, input real start,
                                   input realtime start_time);
    real base [0:NODES-1];
    real slope [0:NODES-1];
    real vout, previous;
    solve_levels(vin, 0.0, joined);
    for (int i = 0; i < NODES; i++)
      base[i] = level[i];
    solve_levels(vin, 1.0, joined);
    for (int i = 0; i < NODES; i++)
      slope[i] = level[i] - base[i];
    vout = out_after(base[B] + slope[B] * start, start, start_time);
    for (int iteration = 0; iteration < 200; iteration++) begin
      previous = vout;
      vout = out_after(base[B] + slope[B] * vout, start, start_time);
      if ((vout - previous < 0 ? previous - vout : vout - previous) < 1e-13)
        break;
    end
    for (int i = 0; i < NODES; i++)
      level[i] = base[i] + slope[i] * vout;
    out_level = vout;
    OUT = vout;
  endtask

  // the preset ties A and B to IN
  task automatic hold_preset();
    held[A] = preset !== 1'b0;
    held[B] = preset !== 1'b0;
    held_level[A] = IN;
    held_level[B] = IN;
  endtask

  // a switch closed in this phase
  task automatic close(input int from, input int to);
    closed_from[closed_count] = from;
    closed_to[closed_count] = to;
    closed_count++;
  endtask

  // OUT settles up to the phase's start, then each bootstrap takes its charge from it
  task automatic start_phase(input int taps);
    out_level = out_after(level[B], out_level, out_time);
    out_time = $realtime;
    if (amplifier_on())
      out_level -= taps * tap_out / (c_out + c1 + c_b_out + c_r1_out + c_r2_out);
    OUT = out_level;
  endtask

  // the charge that a closed switch moves by the end of its phase
  task automatic transfer(input int from, input int to, input real on_time);
    real tau, moved;
    if (held[from] && held[to])
      return;
    if (held[from])
      tau = ron(level[from]) * c_total[to];
    else if (held[to])
      tau = ron(level[to]) * c_total[from];
    else
      tau = ron(0.5 * (level[from] + level[to])) * series(c_total[from], c_total[to]);
    if (held[to])
      charge[from] += (settled[from] - charge[from]) * (1.0 - $exp(-on_time / tau));
    else begin
      moved = (settled[to] - charge[to]) * (1.0 - $exp(-on_time / tau));
      charge[to] += moved;
      if (!held[from])
        charge[from] -= moved;
    end
  endtask

  // charges at the end of a phase: each branch moves part of its settled charge, then the
  // levels and OUT follow
  task automatic end_phase(input real on_time);
    real vin, start;
    realtime start_time;
    vin = IN;
    start = out_level;
    start_time = out_time;
    hold_preset();
    solve_with_output(vin, 1'b1, start, start_time);
    for (int i = 0; i < NODES; i++)
      settled[i] = node_charge(i, vin, out_level);
    for (int k = 0; k < closed_count; k++)
      transfer(closed_from[k], closed_to[k], on_time);
    solve_with_output(vin, 1'b0, start, start_time);
    out_time = $realtime;
    for (int i = 0; i < NODES; i++)
      charge[i] = node_charge(i, vin, out_level);
    for (int i = 0; i < NODES; i++)
      held[i] = 1'b0;
    closed_count = 0;
  endtask

  // input branch: R1 follows IN through the source and xs1 while phase 1 is high
  task automatic track_input();
    real tau;
    if (phi1) begin
      tau = (ron(in_held) + source_resistance) * c_total[R1];
      r1_track = in_held + (r1_track - in_held) * $exp(-($realtime - track_time) * 1e-9 / tau);
    end
    in_held = IN;
    track_time = $realtime;
  endtask

  always @(IN)
    track_input();

  // clock generator
  // Phase 1 starts only if the enable was there while CLK was low, as the generator's latch
  // holds it; phase 2 checks it at its own start.
  always @(negedge CLK or negedge clk_en)
    en1 <= clk_en === 1'b1;

  always @(posedge bias_en)
    bias_time = $realtime;

  always @(negedge EN) begin
    out_level = 0.0;
    out_time = $realtime;
    OUT = 0.0;
  end

  // at its release the preset leaves A and B at IN
  always @(negedge preset) begin
    hold_preset();
    held[A] = 1'b1;
    held[B] = 1'b1;
    solve_with_output(IN, 1'b0, out_level, out_time);
    out_time = $realtime;
    for (int i = 0; i < NODES; i++)
      charge[i] = node_charge(i, IN, out_level);
    held[A] = 1'b0;
    held[B] = 1'b0;
  end

  // phase 1: xs1 takes R1 to IN, xs3 joins A and R2
  task automatic phase_one();
    #(clk_to_phi1 * 1e9);
    start_phase(1);
    track_input();
    r1_track = level[R1] - tap_in / c_total[R1];
    phi1 = 1'b1;
    #(phi1_on * 1e9);
    track_input();
    held[R1] = 1'b1;
    held_level[R1] = r1_track;
    close(A, R2);
    end_phase(phi1_on);
    phi1 = 1'b0;
  endtask

  // phase 2: xs2 joins R1 and A, xs4 joins R2 and B
  task automatic phase_two();
    #((clk_to_phi1 + phi1_on + nonoverlap_12) * 1e9);
    if (clk_en === 1'b1) begin
      start_phase(2);
      phi2 = 1'b1;
      #(phi2_on * 1e9);
      close(R1, A);
      close(R2, B);
      end_phase(phi2_on);
      phi2 = 1'b0;
    end
  endtask

  // Phase 2 ends after the next rising CLK, so each phase runs in a process of its own.
  always @(posedge CLK) begin
    if (en1 && clk_en === 1'b1)
      fork
        phase_one();
      join_none
    fork
      phase_two();
    join_none
  end

endmodule
