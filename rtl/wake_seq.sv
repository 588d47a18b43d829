`timescale 1ns / 1ps

module wake_seq #(
    parameter int BIAS_CYCLES = 14,
    // out_en comes 1.86 us after en: the common-mode loop (0.5 MHz unity gain) has then
    // settled for 1.2 us after amp_en, so the output's first peaks stay under its settled
    // peak (16 cycles gave 0.10 to 0.14 % over at tt, slow and fast)
    parameter int AMP_CYCLES = 32,
    // ready rises 2.7 us after en, behind the output's 1 % settling
    parameter int OUT_CYCLES = 22
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic amp_en,
    output logic out_en,
    output logic ready
);

  localparam int AMP_AT = BIAS_CYCLES;
  localparam int OUT_AT = BIAS_CYCLES + AMP_CYCLES;
  localparam int READY_AT = BIAS_CYCLES + AMP_CYCLES + OUT_CYCLES;
  localparam int WIDTH = $clog2(READY_AT + 1);

  // en low clears everything without a clock, so power-down never waits for clk
  logic clear_n;
  assign clear_n = rst_n & en;

  logic [1:0] sync;
  logic [WIDTH-1:0] count;
  logic awake;
  assign awake = sync[1];

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sync <= '0;
    end else begin
      sync <= {sync[0], 1'b1};
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count <= '0;
    end else if (awake && count != WIDTH'(READY_AT)) begin
      count <= count + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      bias_en <= 1'b0;
      amp_en <= 1'b0;
      out_en <= 1'b0;
      ready <= 1'b0;
    end else begin
      bias_en <= awake;
      amp_en <= awake && count >= WIDTH'(AMP_AT);
      out_en <= awake && count >= WIDTH'(OUT_AT);
      ready <= awake && count >= WIDTH'(READY_AT);
    end
  end

endmodule
