`timescale 1ns / 1ps

module elaramp_model_drive;

  localparam real PERIOD      = 1000.0;
  localparam real FIRST_EDGE  = 500.0;
  localparam real RESET_PULSE = 100.0;
  localparam real STEP        = 1000.0 / 64;

  logic       clk;
  logic       rst_n;
  logic [7:0] code;
  logic       leak_en;
  real        out;
  logic       ovf;

  elaramp_model #(.STEP(STEP)) model (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .leak_en (leak_en),
    .out     (out),
    .ovf     (ovf)
  );

  int    numbers [$];
  int    codes [$];
  int    releases [$];
  int    points, first_edge, leak;
  string samples_path;
  bit    loaded = 1'b0;

  task automatic read_numbers(input string option);
    string path, line, extra;
    int    file, value;

    if (!$value$plusargs({option, "=%s"}, path))
      $fatal(1, "elaramp_model_drive: no +%s=PATH given", option);
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "elaramp_model_drive: cannot open %s", path);
    numbers = {};
    while ($fgets(line, file) > 0)
      if ($sscanf(line, "%d %s", value, extra) != 1)
        $fatal(1, "elaramp_model_drive: %s line %0d is not one decimal number", path, numbers.size() + 1);
      else
        numbers.push_back(value);
    $fclose(file);
  endtask

  function automatic real edge_time(input int edge_number);
    return FIRST_EDGE + edge_number * PERIOD;
  endfunction

  // options and files
  initial begin
    read_numbers("codes");
    codes = numbers;
    read_numbers("releases");
    releases = numbers;
    if (codes.size() == 0)
      $fatal(1, "elaramp_model_drive: the code file is empty");
    foreach (codes[index])
      if (codes[index] < 0 || codes[index] > 255)
        $fatal(1, "elaramp_model_drive: code %0d at edge %0d is out of range", codes[index], index);
    if (releases.size() == 0)
      $fatal(1, "elaramp_model_drive: the release file is empty");
    foreach (releases[index])
      if (releases[index] < 1 || (index > 0 && releases[index] <= releases[index - 1]))
        $fatal(1, "elaramp_model_drive: releases must be increasing edge numbers from 1");

    if (!$value$plusargs("leak=%d", leak) || (leak != 0 && leak != 1))
      $fatal(1, "elaramp_model_drive: +leak=0 or +leak=1 is required");
    if (!$value$plusargs("points=%d", points))
      points = 16;
    if (points < 1)
      $fatal(1, "elaramp_model_drive: +points must be positive");
    if (PERIOD / points / STEP != $floor(PERIOD / points / STEP))
      $fatal(1, "elaramp_model_drive: %0d points a clock do not fall on the model's steps", points);
    if (!$value$plusargs("first_edge=%d", first_edge))
      first_edge = 0;
    if (first_edge < 0 || first_edge >= codes.size())
      $fatal(1, "elaramp_model_drive: +first_edge=%0d lies outside the %0d codes", first_edge, codes.size());
    if (!$value$plusargs("samples=%s", samples_path))
      $fatal(1, "elaramp_model_drive: no +samples=PATH given");

    leak_en = leak[0];
    loaded = 1'b1;
  end

  // reset, low from time 0 until half a clock before the first release
  initial begin
    rst_n <= 1'b0;
    wait (loaded);
    foreach (releases[index]) begin
      if (index > 0) begin
        #(edge_time(releases[index]) - PERIOD / 2 - RESET_PULSE - $realtime);
        rst_n = 1'b0;
      end
      #(edge_time(releases[index]) - PERIOD / 2 - $realtime);
      rst_n = 1'b1;
    end
  end

  // clock and codes, each code at the falling edge before its rising edge
  initial begin
    clk = 1'b0;
    wait (loaded);
    foreach (codes[index]) begin
      #(edge_time(index) - PERIOD / 2 - $realtime);
      clk  = 1'b0;
      code = 8'(codes[index]);
      #(edge_time(index) - $realtime);
      clk = 1'b1;
    end
    #(PERIOD / 2);
    clk = 1'b0;
  end

  // samples of out, after every update of the time slot
  initial begin
    int file;

    wait (loaded);
    file = $fopen(samples_path, "w");
    if (file == 0)
      $fatal(1, "elaramp_model_drive: cannot write %s", samples_path);
    for (int clock = first_edge; clock < codes.size(); clock++)
      for (int point = 0; point < points; point++) begin
        #(edge_time(clock) + point * PERIOD / points - $realtime);
        $fstrobe(file, "%.10e", out);
      end
    #0.001;
    $fclose(file);
    $finish;
  end

endmodule
