`timescale 1ns / 1ps

module tune_ctrl_reset;

  localparam real PERIOD = 20.0;
  localparam logic [7:0] RESET_STATE = {1'b1, 6'd32, 1'b0};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       load;
  logic       range_d;
  logic [5:0] code_d;
  logic       pd_load;
  logic       pd_d;
  logic       range_hi;
  logic [5:0] code;
  logic       pd;
  logic [7:0] state;
  int         failures = 0;

  tune_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .range_d(range_d),
      .code_d(code_d),
      .pd_load(pd_load),
      .pd_d(pd_d),
      .range_hi(range_hi),
      .code(code),
      .pd(pd)
  );

  always #(PERIOD / 2) clk = ~clk;

  // iverilog's $isunknown is wrong on a concatenation, so it is given one vector
  assign state = {range_hi, code, pd};

  task automatic expect_reset_state(input string step);
    if ($isunknown(state)) begin
      failures++;
      $display("%0t ns %s: unknown output, range_hi %b code %b pd %b", $realtime, step, range_hi, code, pd);
    end else if (state !== RESET_STATE) begin
      failures++;
      $display("%0t ns %s: range_hi %b code %0d pd %b, expected range_hi %b code %0d pd %b", $realtime, step,
               range_hi, code, pd, RESET_STATE[7], RESET_STATE[6:1], RESET_STATE[0]);
    end
  endtask

  // inputs at one level while reset is held, then both strobes low over some edges after it
  task automatic run(input logic level, input string name);
    @(posedge clk);
    #3 rst_n = 1'b0;
    load    = level;
    range_d = level;
    code_d  = {6{level}};
    pd_load = level;
    pd_d    = level;
    #1 expect_reset_state({"reset asserted, inputs ", name});
    repeat (3) begin
      @(posedge clk);
      #1 expect_reset_state({"clocked in reset, inputs ", name});
    end
    @(negedge clk);
    load    = 1'b0;
    pd_load = 1'b0;
    #3 rst_n = 1'b1;
    #1 expect_reset_state({"reset released, inputs ", name});
    repeat (4) begin
      @(posedge clk);
      #1 expect_reset_state({"strobes low, inputs ", name});
    end
  endtask

  initial begin
    // outputs are unknown until the first reset
    load    = 1'bx;
    range_d = 1'bx;
    code_d  = 6'bx;
    pd_load = 1'bx;
    pd_d    = 1'bx;
    #(PERIOD * 2.3);

    run(1'bx, "x");
    run(1'bz, "z");
    run(1'b0, "0");
    run(1'b1, "1");
    run(1'bx, "x");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
