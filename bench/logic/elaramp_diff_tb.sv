`timescale 1ns / 1ps

module elaramp_diff_tb;

  localparam realtime PERIOD = 1000.0;
  localparam realtime HALF = 500.0;
  localparam realtime SAMPLE = 2.0;
  localparam int SEED = 7;
  localparam int MID_CODE = 128;
  localparam int LIMIT = 63;
  localparam int QUIET_EDGES = 10;
  localparam int IDLE_EDGES = 6;
  localparam int SETTLE_CLOCKS = 40;
  localparam int RANDOM_CLOCKS = 3000;
  localparam real LEVEL_TOLERANCE = 0.25;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] code = 8'(MID_CODE);
  logic       leak_en = 1'b0;
  logic [5:0] n_on;
  logic [5:0] p_on;
  logic       ovf;
  logic       clear;
  real        out;
  logic       model_ovf;

  elaramp_diff dut (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .n_on  (n_on),
    .p_on  (p_on),
    .ovf   (ovf),
    .clear (clear)
  );

  elaramp_model model (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .leak_en (leak_en),
    .out     (out),
    .ovf     (model_ovf)
  );

  // reference: rising edges since the release, and the sum of its own steps
  typedef struct packed {
    int edges;
    int acc;
    int step;
    bit limited;
  } reference_t;

  reference_t expected;
  reference_t alternate;
  bit         undecided;
  realtime    edge_time;
  realtime    release_time;
  int         clock_count;
  int         failures;
  int         delivered;
  int         idle;
  int         steps_seen;
  int         limited_seen;
  int         levels_judged;
  real        worst_level;
  real        vcm;
  real        lsb;

  function automatic reference_t reset_state();
    reference_t state;
    state.edges = 0;
    state.acc = MID_CODE;
    state.step = 0;
    state.limited = 1'b0;
    return state;
  endfunction

  // the step is the sign of the distance times its size, at most LIMIT
  function automatic reference_t advance(reference_t state, int target);
    int distance;
    int size;
    reference_t next = state;
    next.step = 0;
    next.limited = 1'b0;
    if (next.edges <= QUIET_EDGES)
      next.edges++;
    if (next.edges > QUIET_EDGES) begin
      distance = target - state.acc;
      size = distance < 0 ? -distance : distance;
      if (size > LIMIT)
        size = LIMIT;
      next.step = distance < 0 ? -size : size;
      next.limited = next.step != distance;
      next.acc = state.acc + next.step;
    end
    return next;
  endfunction

  function automatic bit agrees(reference_t state);
    logic [5:0] want_n = state.step > 0 ? 6'(state.step) : 6'd0;
    logic [5:0] want_p = state.step < 0 ? 6'(-state.step) : 6'd0;
    return n_on === want_n && p_on === want_p && ovf === state.limited
           && clear === (state.edges < QUIET_EDGES);
  endfunction

  function automatic bit same_outputs(reference_t first, reference_t second);
    return first.step == second.step && first.limited == second.limited
           && (first.edges < QUIET_EDGES) == (second.edges < QUIET_EDGES);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("fail: clock %0d at %0.3f us, %s", clock_count, $realtime / 1000.0, message);
  endtask

  task automatic check_level();
    real level = vcm + (expected.acc - MID_CODE) * lsb;
    real error = (out - level) / lsb;
    levels_judged++;
    if (error > worst_level || -error > worst_level)
      worst_level = error < 0.0 ? -error : error;
    if (!(out >= level - LEVEL_TOLERANCE * lsb && out <= level + LEVEL_TOLERANCE * lsb))
      fail($sformatf("out %0.6f V at acc %0d, expected %0.6f V (%0.3f LSB off)", out,
                     expected.acc, level, (out - level) / lsb));
  endtask

  // one rising edge, judged SAMPLE after it
  task automatic check_edge();
    logic [5:0] want_n;
    logic [5:0] want_p;
    clock_count++;

    if (!rst_n || release_time > edge_time) begin
      expected = reset_state();
      undecided = 1'b0;
    end else if (release_time == edge_time) begin
      // rst_n rose on this edge: either edge may count, and the registers
      // must then all follow the one taken
      alternate = reset_state();
      expected = advance(expected, code);
      undecided = 1'b1;
    end else begin
      expected = advance(expected, code);
      if (undecided)
        alternate = advance(alternate, code);
    end

    if (undecided && !same_outputs(expected, alternate)) begin
      if (!agrees(expected) && agrees(alternate))
        expected = alternate;
      undecided = 1'b0;
    end

    want_n = expected.step > 0 ? 6'(expected.step) : 6'd0;
    want_p = expected.step < 0 ? 6'(-expected.step) : 6'd0;
    if (!agrees(expected))
      fail($sformatf("code %0d n_on %0d p_on %0d ovf %b clear %b, expected %0d %0d %b %b", code,
                     n_on, p_on, ovf, clear, want_n, want_p, expected.limited,
                     expected.edges < QUIET_EDGES));

    if (!rst_n)
      delivered = MID_CODE;
    else if ((^{n_on, p_on}) !== 1'bx)
      delivered += int'(n_on) - int'(p_on);
    if (n_on != 6'd0 || p_on != 6'd0)
      steps_seen++;
    if (ovf === 1'b1)
      limited_seen++;

    // one wrong step counts once: the reference then follows the delivered sum
    if (delivered != expected.acc) begin
      fail($sformatf("delivered sum %0d, expected acc %0d", delivered, expected.acc));
      expected.acc = delivered;
    end

    if (expected.edges > QUIET_EDGES && expected.step == 0)
      idle++;
    else
      idle = 0;
    if (idle == IDLE_EDGES)
      check_level();
  endtask

  task automatic set_reset(input logic level);
    rst_n = level;
    if (level)
      release_time = $realtime;
  endtask

  // code changes at the falling edge, for the next rising edge
  task automatic tick(input logic [7:0] next);
    clk = 1'b1;
    edge_time = $realtime;
    #SAMPLE check_edge();
    #(HALF - SAMPLE) clk = 1'b0;
    code = next;
    #HALF;
  endtask

  task automatic tick_reset(input logic [7:0] next, input realtime offset, input logic level);
    clk = 1'b1;
    edge_time = $realtime;
    fork
      #offset set_reset(level);
      #SAMPLE check_edge();
      #HALF begin
        clk = 1'b0;
        code = next;
      end
      #PERIOD;
    join
  endtask

  task automatic settle(input logic [7:0] target);
    int count = 0;
    do begin
      tick(target);
      count++;
    end while (!(code == target && expected.acc == target && idle >= IDLE_EDGES)
               && count < SETTLE_CLOCKS);
    if (count == SETTLE_CLOCKS)
      fail($sformatf("code %0d not settled after %0d clocks", target, count));
  endtask

  task automatic expect_step(input int step, input bit limited);
    logic [5:0] want_n = step > 0 ? 6'(step) : 6'd0;
    logic [5:0] want_p = step < 0 ? 6'(-step) : 6'd0;
    if (n_on !== want_n || p_on !== want_p || ovf !== limited)
      fail($sformatf("step of %0d read as n_on %0d p_on %0d ovf %b", step, n_on, p_on, ovf));
  endtask

  task automatic expect_delivered(input int target, input int steps, input int limits);
    if (delivered != target || steps_seen != steps || limited_seen != limits)
      fail($sformatf("reached %0d in %0d steps with %0d limited, expected %0d in %0d with %0d",
                     delivered, steps_seen, limited_seen, target, steps, limits));
  endtask

  task automatic read_parameters();
    string path;
    string line;
    string name;
    real value;
    real unit_current;
    bit [2:0] found;
    int fd;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "no +model_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd))
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        if (name == "vcm") begin
          vcm = value;
          found[0] = 1'b1;
        end else if (name == "n_current_0") begin
          unit_current = value;
          found[1] = 1'b1;
        end else if (name == "capacitance") begin
          lsb = value;
          found[2] = 1'b1;
        end
      end
    $fclose(fd);
    if (found != 3'b111)
      $fatal(1, "%s lacks vcm, n_current_0 or capacitance", path);
    lsb = unit_current * PERIOD * 1e-9 / lsb;
  endtask

  int         seed = SEED;
  logic [7:0] target;
  logic [7:0] base;
  int         remaining;
  int         hold;
  realtime    offset;

  initial begin
    read_parameters();
    void'($urandom(seed));
    expected = reset_state();
    release_time = 0.0;

    // power-up and clear, first edge at half a period
    #HALF;
    repeat (3) tick(8'(MID_CODE));
    tick_reset(8'(MID_CODE), HALF, 1'b1);
    settle(8'(MID_CODE));

    // every step size of both signs
    base = 8'd96;
    settle(base);
    for (int size = 1; size <= LIMIT + 1; size++) begin
      tick(base + 8'(size));
      tick(base + 8'(size));
      expect_step(size > LIMIT ? LIMIT : size, size > LIMIT);
      settle(base + 8'(size));
      tick(base);
      tick(base);
      expect_step(size > LIMIT ? -LIMIT : -size, size > LIMIT);
      settle(base);
    end

    // full-scale jumps, ovf on each limited clock
    settle(8'd0);
    for (int jump = 0; jump < 2; jump++) begin
      target = jump == 0 ? 8'd255 : 8'd0;
      steps_seen = 0;
      limited_seen = 0;
      tick(target);
      repeat (5) begin
        remaining = int'(target) - delivered;
        tick(target);
        expect_step(remaining > LIMIT ? LIMIT : (remaining < -LIMIT ? -LIMIT : remaining),
                    remaining > LIMIT || remaining < -LIMIT);
      end
      expect_delivered(target, 5, 4);
      settle(target);
    end

    // rst_n asserted and released at eight phases of the clock, and next to the edge
    settle(8'd200);
    for (int phase = 0; phase < 10; phase++) begin
      offset = phase < 8 ? phase * PERIOD / 8 : (phase == 8 ? 0.001 : PERIOD - 0.001);
      tick_reset(8'd200, offset, 1'b0);
      repeat (2) tick(8'd200);
      steps_seen = 0;
      limited_seen = 0;
      tick_reset(8'd200, offset, 1'b1);
      settle(8'd200);
      expect_delivered(200, 2, 1);
    end

    // code held for six edges after a 255-code jump, then the clock stopped
    settle(8'd0);
    repeat (7) tick(8'd255);
    #(5 * PERIOD);
    if (n_on !== 6'd0 || p_on !== 6'd0)
      fail($sformatf("clock stopped with n_on %0d p_on %0d after six edges at 255", n_on, p_on));
    check_level();
    settle(8'd255);

    // stopped early, against the pin rule: recorded only
    for (int edges = 1; edges < IDLE_EDGES; edges++) begin
      settle(8'd0);
      repeat (edges + 1) tick(8'd255);
      #(3 * PERIOD);
      $display("note: clock stopped %0d edges after the jump from 0 to 255 holds n_on %0d p_on %0d,",
               edges, n_on, p_on, " reference %0d %0d", expected.step > 0 ? expected.step : 0,
               expected.step < 0 ? -expected.step : 0);
      set_reset(1'b0);
      #HALF;
      repeat (2) tick(8'd0);
      tick_reset(8'd0, HALF, 1'b1);
      settle(8'(MID_CODE));
    end

    // random codes, each held for one to twelve clocks
    for (int clocks = 0; clocks < RANDOM_CLOCKS; ) begin
      hold = $urandom_range(1, 12);
      if ($urandom_range(0, 1))
        target = 8'($urandom_range(0, 255));
      else
        target = 8'($urandom_range(expected.acc > 70 ? expected.acc - 70 : 0,
                                   expected.acc < 185 ? expected.acc + 70 : 255));
      repeat (hold) tick(target);
      clocks += hold;
    end

    $display("note: %0d clocks judged, %0d settled levels within %0.3f LSB of the accumulated code",
             clock_count, levels_judged, worst_level);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
