`timescale 1ns / 1ps

module elaramp_diff_reset_tb;

  localparam realtime PERIOD = 1000.0;
  localparam realtime SAMPLE = 1.0;
  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = 40;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [7:0] code = 8'd128;
  logic [5:0] n_on;
  logic [5:0] p_on;
  logic       ovf;
  logic       clear;

  elaramp_diff dut (
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .n_on  (n_on),
    .p_on  (p_on),
    .ovf   (ovf),
    .clear (clear)
  );

  always #(PERIOD / 2) clk = ~clk;

  // judged after every clock edge from the first rising one, which falls in reset
  logic [13:0] outputs;
  logic [13:0] unknown = '0;
  string       names [14];

  initial begin
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      names[bit_index] = $sformatf("p_on[%0d]", bit_index);
      names[bit_index + 6] = $sformatf("n_on[%0d]", bit_index);
    end
    names[12] = "ovf";
    names[13] = "clear";
    @(posedge clk);
    forever begin
      #SAMPLE;
      outputs = {clear, ovf, n_on, p_on};
      for (int bit_index = 0; bit_index < 14; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
          unknown[bit_index] = 1'b1;
          $display("unknown: %s is %b at %0.3f us", names[bit_index], outputs[bit_index],
                   $realtime / 1000.0);
        end
      @(clk);
    end
  end

  // codes after the release, with full and small steps of both signs
  logic [7:0] codes [8] = '{8'd200, 8'd255, 8'd0, 8'd37, 8'd40, 8'd128, 8'd129, 8'd64};

  // rst_n falls just after time zero, because a change at time zero can come
  // before the flip-flops wait on it. The first clock edge would then leave
  // reset through the else branch and hide a register that lacks its reset.
  initial begin
    #0.1 rst_n = 1'b0;
    repeat (RESET_CLOCKS) @(negedge clk);
    rst_n = 1'b1;
    for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
      @(negedge clk);
      code = codes[(clock / 4) % 8];
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
