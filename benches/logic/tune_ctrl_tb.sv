`timescale 1ns / 1ps

module tune_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam int  RANDOM_CYCLES = 3000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic       range_d = 1'b0;
  logic [5:0] code_d = 6'd0;
  logic       range_hi;
  logic [5:0] code;

  tune_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .load(load),
      .range_d(range_d),
      .code_d(code_d),
      .range_hi(range_hi),
      .code(code)
  );

  always #(PERIOD / 2) clk = ~clk;

  // reference model
  logic       model_range;
  logic [5:0] model_code;
  int         failures = 0;
  int         compares = 0;
  int         loads[2][64];
  int         seed = 20251;

  task automatic model_reset();
    model_range = 1'b1;
    model_code  = 6'd32;
  endtask

  task automatic model_edge();
    if (rst_n && load) begin
      model_range = range_d;
      model_code  = code_d;
      loads[range_d][code_d]++;
    end
  endtask

  task automatic compare(input string step);
    compares++;
    if (range_hi !== model_range || code !== model_code) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns %s: range_hi %b code %0d, expected range_hi %b code %0d", $realtime, step,
                 range_hi, code, model_range, model_code);
    end
  endtask

  // one clock period: inputs change on the falling edge, outputs are compared after the rising one
  task automatic cycle(input logic next_load, input logic next_range, input logic [5:0] next_code);
    @(negedge clk);
    load    = next_load;
    range_d = next_range;
    code_d  = next_code;
    #(PERIOD / 4) compare("before edge");
    @(posedge clk);
    model_edge();
    #1 compare(next_load ? "load" : "hold");
  endtask

  // reset asserted between edges, held over edges with load high, released between edges
  task automatic reset_pulse(input int edges);
    int delay;
    @(posedge clk);
    delay = 2 + {$random(seed)} % 6;
    #(delay);
    rst_n = 1'b0;
    model_reset();
    #0.5 compare("reset asserted");
    repeat (edges) begin
      @(negedge clk);
      load    = 1'b1;
      range_d = $random(seed);
      code_d  = $random(seed);
      @(posedge clk);
      #1 compare("load under reset");
    end
    @(negedge clk);
    load = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    #1 compare("reset released");
  endtask

  initial begin
    logic       next_load;
    logic       next_range;
    logic [5:0] next_code;
    int         missing;

    model_reset();
    #(PERIOD * 1.3) compare("power-on reset");
    @(negedge clk);
    rst_n = 1'b1;

    // every code in both ranges
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 64; c++) begin
        cycle(1'b1, r[0], c[5:0]);
        cycle(1'b0, ~r[0], ~c[5:0]);
      end

    // load and reset together
    reset_pulse(3);
    cycle(1'b1, 1'b0, 6'd5);
    reset_pulse(1);

    // random run with resets between edges
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      next_load  = $random(seed);
      next_range = $random(seed);
      next_code  = $random(seed);
      if ({$random(seed)} % 100 == 0) reset_pulse(1 + {$random(seed)} % 3);
      else cycle(next_load, next_range, next_code);
    end

    // asynchronous reset with the clock stopped high and low
    cycle(1'b1, 1'b0, 6'd0);
    force clk = 1'b1;
    #3 rst_n = 1'b0;
    model_reset();
    #1 compare("reset, clock high");
    #3 rst_n = 1'b1;
    force clk = 1'b0;
    #3 load = 1'b1;
    range_d = 1'b0;
    code_d  = 6'd63;
    #3 rst_n = 1'b0;
    #1 compare("reset, clock low");
    #3 rst_n = 1'b1;
    release clk;

    missing = 0;
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 64; c++)
        if (loads[r][c] == 0) begin
          missing++;
          $display("range %0d code %0d was never loaded", r, c);
        end
    failures += missing;

    $display("%0d compares, %0d codes never loaded", compares, missing);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
