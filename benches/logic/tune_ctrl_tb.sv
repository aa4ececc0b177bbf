`timescale 1ns / 1ps

module tune_ctrl_tb;

  localparam real PERIOD = 20.0;
  localparam int  RANDOM_CYCLES = 3000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       load = 1'b0;
  logic       range_d = 1'b0;
  logic [5:0] code_d = 6'd0;
  logic       pd_load = 1'b0;
  logic       pd_d = 1'b0;
  logic       range_hi;
  logic [5:0] code;
  logic       pd;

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

  // reference model
  logic       model_range;
  logic [5:0] model_code;
  logic       model_pd;
  int         failures = 0;
  int         compares = 0;
  int         loads[2][64];
  int         strobes[2][2][2];
  int         seed = 20251;

  task automatic model_reset();
    model_range = 1'b1;
    model_code  = 6'd32;
    model_pd    = 1'b0;
  endtask

  task automatic model_edge();
    if (rst_n) begin
      strobes[load][pd_load][pd_d]++;
      if (load) begin
        model_range = range_d;
        model_code  = code_d;
        loads[range_d][code_d]++;
      end
      if (pd_load) model_pd = pd_d;
    end
  endtask

  task automatic compare(input string step);
    compares++;
    if (range_hi !== model_range || code !== model_code || pd !== model_pd) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns %s: range_hi %b code %0d pd %b, expected range_hi %b code %0d pd %b", $realtime,
                 step, range_hi, code, pd, model_range, model_code, model_pd);
    end
  endtask

  // one clock period: inputs change on the falling edge, outputs are compared after the rising one
  task automatic cycle(input logic next_load, input logic next_range, input logic [5:0] next_code,
                       input logic next_pd_load = 1'b0, input logic next_pd = 1'b0);
    string step;
    @(negedge clk);
    load    = next_load;
    range_d = next_range;
    code_d  = next_code;
    pd_load = next_pd_load;
    pd_d    = next_pd;
    #(PERIOD / 4) compare("before edge");
    @(posedge clk);
    model_edge();
    if (next_load && next_pd_load) step = "load and pd load";
    else if (next_load) step = "load";
    else if (next_pd_load) step = "pd load";
    else step = "hold";
    #1 compare(step);
  endtask

  // outputs against fixed values, independent of the model
  task automatic expect_state(input string step, input logic range, input logic [5:0] value, input logic off);
    compares++;
    if (range_hi !== range || code !== value || pd !== off) begin
      failures++;
      $display("%0t ns %s: range_hi %b code %0d pd %b, expected range_hi %b code %0d pd %b", $realtime, step,
               range_hi, code, pd, range, value, off);
    end
  endtask

  // reset asserted between edges, held over edges with both strobes high, released between edges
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
      pd_load = 1'b1;
      pd_d    = 1'b1;
      @(posedge clk);
      #1 compare("load under reset");
    end
    @(negedge clk);
    load    = 1'b0;
    pd_load = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    #1 compare("reset released");
  endtask

  initial begin
    logic       next_load;
    logic       next_range;
    logic [5:0] next_code;
    logic       next_pd_load;
    logic       next_pd;
    int         missing;

    model_reset();
    #(PERIOD * 1.3) compare("power-on reset");
    expect_state("power-on reset", 1'b1, 6'd32, 1'b0);
    @(negedge clk);
    rst_n = 1'b1;

    // every code in both ranges
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 64; c++) begin
        cycle(1'b1, r[0], c[5:0]);
        cycle(1'b0, ~r[0], ~c[5:0]);
      end

    // tune, power down, wake, with other data on the unused inputs each time
    cycle(1'b1, 1'b0, 6'd34, 1'b0, 1'b1);
    expect_state("tuned", 1'b0, 6'd34, 1'b0);
    cycle(1'b0, 1'b1, 6'd5, 1'b1, 1'b1);
    expect_state("powered down", 1'b0, 6'd34, 1'b1);
    cycle(1'b0, 1'b1, 6'd5, 1'b0, 1'b0);
    expect_state("held while down", 1'b0, 6'd34, 1'b1);
    cycle(1'b1, 1'b1, 6'd17, 1'b0, 1'b0);
    expect_state("tuned while down", 1'b1, 6'd17, 1'b1);
    cycle(1'b0, 1'b0, 6'd9, 1'b1, 1'b0);
    expect_state("woken", 1'b1, 6'd17, 1'b0);
    cycle(1'b1, 1'b0, 6'd40, 1'b1, 1'b1);
    expect_state("tuned and powered down together", 1'b0, 6'd40, 1'b1);
    cycle(1'b1, 1'b1, 6'd3, 1'b1, 1'b0);
    expect_state("tuned and woken together", 1'b1, 6'd3, 1'b0);
    cycle(1'b0, 1'b0, 6'd60, 1'b0, 1'b1);
    expect_state("held", 1'b1, 6'd3, 1'b0);

    // load and reset together
    reset_pulse(3);
    cycle(1'b1, 1'b0, 6'd5, 1'b1, 1'b1);
    reset_pulse(1);
    expect_state("reset after power-down", 1'b1, 6'd32, 1'b0);

    // random run with resets between edges
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      next_load    = $random(seed);
      next_range   = $random(seed);
      next_code    = $random(seed);
      next_pd_load = $random(seed);
      next_pd      = $random(seed);
      if ({$random(seed)} % 100 == 0) reset_pulse(1 + {$random(seed)} % 3);
      else cycle(next_load, next_range, next_code, next_pd_load, next_pd);
    end

    // asynchronous reset with the clock stopped high and low
    cycle(1'b1, 1'b0, 6'd0, 1'b1, 1'b1);
    force clk = 1'b1;
    #3 rst_n = 1'b0;
    model_reset();
    #1 compare("reset, clock high");
    #3 rst_n = 1'b1;
    force clk = 1'b0;
    #3 load = 1'b1;
    range_d = 1'b0;
    code_d  = 6'd63;
    pd_load = 1'b1;
    pd_d    = 1'b1;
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
    for (int l = 0; l < 2; l++)
      for (int p = 0; p < 2; p++)
        for (int d = 0; d < 2; d++)
          if (strobes[l][p][d] == 0) begin
            missing++;
            $display("load %0d, pd_load %0d, pd_d %0d never met an edge", l, p, d);
          end
    failures += missing;

    $display("%0d compares, %0d codes or strobe cases never met", compares, missing);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
