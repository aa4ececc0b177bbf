`timescale 1ns / 1ps

module tune_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       range_d,
    input  logic [5:0] code_d,
    input  logic       pd_load,
    input  logic       pd_d,
    output logic       range_hi,
    output logic [5:0] code,
    output logic       pd
);

  localparam logic       RESET_RANGE = 1'b1;
  localparam logic [5:0] RESET_CODE  = 6'd32;
  localparam logic       RESET_PD    = 1'b0;

  // range and code share one register so that all seven bank lines move on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_hi <= RESET_RANGE;
      code     <= RESET_CODE;
    end else if (load) begin
      range_hi <= range_d;
      code     <= code_d;
    end
  end

  // pd is written from pd_load alone, so that a power-down or a wake leaves range and code as loaded
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pd <= RESET_PD;
    else if (pd_load) pd <= pd_d;
  end

endmodule
