`timescale 1ns / 1ps

module elaramp_diff (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  output logic [5:0] n_on,
  output logic [5:0] p_on,
  output logic       ovf,
  output logic       clear
);

  localparam logic [7:0] MID_CODE   = 8'd128;
  localparam int         STEP_LIMIT = 63;
  localparam logic [3:0] HOLD_CLOCKS = 4'd8;

  // reset synchroniser, asynchronous assert and synchronous release
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // A short rst_n pulse leaves the integrator far from vcm, so clear stays
  // high and the array idle for eight clocks after the synchronised release.
  logic [3:0] hold;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      hold <= HOLD_CLOCKS;
    else if (hold != 4'd0)
      hold <= hold - 4'd1;

  // limited step
  logic [7:0]        acc;
  logic signed [9:0] diff;
  logic signed [9:0] step;
  logic              limited;

  always_comb begin
    diff    = $signed({2'b00, code}) - $signed({2'b00, acc});
    limited = 1'b0;
    step    = diff;
    if (diff > STEP_LIMIT) begin
      step    = 10'sd63;
      limited = 1'b1;
    end else if (diff < -STEP_LIMIT) begin
      step    = -10'sd63;
      limited = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      acc   <= MID_CODE;
      n_on  <= '0;
      p_on  <= '0;
      ovf   <= 1'b0;
      clear <= 1'b1;
    end else if (hold != 4'd0) begin
      n_on  <= '0;
      p_on  <= '0;
      ovf   <= 1'b0;
      clear <= (hold != 4'd1);
    end else begin
      acc   <= acc + step[7:0];
      n_on  <= (step > 0) ? step[5:0] : 6'd0;
      p_on  <= (step < 0) ? 6'(-step) : 6'd0;
      ovf   <= limited;
      clear <= 1'b0;
    end

endmodule
