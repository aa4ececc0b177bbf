`timescale 1ns / 1ps

module tune_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       range_d,
    input  logic [5:0] code_d,
    output logic       range_hi,
    output logic [5:0] code
);

  localparam logic       RESET_RANGE = 1'b1;
  localparam logic [5:0] RESET_CODE  = 6'd32;

  // range and code share one register so that every output moves on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_hi <= RESET_RANGE;
      code     <= RESET_CODE;
    end else if (load) begin
      range_hi <= range_d;
      code     <= code_d;
    end
  end

endmodule
