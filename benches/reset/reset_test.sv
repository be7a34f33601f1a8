// Reset test of turnip_cal with unknown and toggling inputs.
`timescale 1ps / 1ps

module reset_test;

  localparam int PERIOD_PS = 1600;

  logic       hit_clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic [4:0] therm = 5'bx;
  logic [7:0] code1, code2, code3, code4;
  logic       done, cal_error;

  turnip_cal dut (
    .hit_clk  (hit_clk),
    .rst_n    (rst_n),
    .start    (start),
    .therm    (therm),
    .code1    (code1),
    .code2    (code2),
    .code3    (code3),
    .code4    (code4),
    .done     (done),
    .cal_error(cal_error)
  );

  // OUTPUT WATCH
  // An output bit counts once, however often it is seen unknown
  logic [34:0] outputs;
  logic [34:0] unknown = '0;
  bit          watching = 1'b0;
  int          samples = 0;

  assign outputs = {code1, code2, code3, code4, done, cal_error, 1'b0};

  task automatic sample();
    for (int i = 1; i < 35; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    samples++;
  endtask

  always #(PERIOD_PS / 8) if (watching) sample();

  // STIMULUS
  int seed = 7;

  task automatic clock_cycles(input int count, input bit unknown_inputs);
    repeat (count) begin
      hit_clk = 1'b1;
      if (unknown_inputs) begin
        therm = ($random(seed) & 1) ? 5'bx : 5'($random(seed));
        start = ($random(seed) & 1) ? 1'bx : 1'($random(seed));
      end else begin
        therm = 5'($random(seed));
      end
      #(PERIOD_PS / 2);
      hit_clk = 1'b0;
      #(PERIOD_PS / 2);
    end
  endtask

  initial begin
    // Reset with the clock and inputs unknown, then toggling
    #1 rst_n = 1'b0;
    #(PERIOD_PS * 3);
    watching = 1'b1;
    #(PERIOD_PS * 2);
    clock_cycles(20, 1'b1);

    // Asynchronous release between clock edges, inputs known
    start = 1'b0;
    therm = 5'b0;
    #(PERIOD_PS / 3) rst_n = 1'b1;
    clock_cycles(200, 1'b0);

    // A request, then reset again with the clock stopped
    start = 1'b1;
    clock_cycles(500, 1'b0);
    rst_n = 1'b0;
    #(PERIOD_PS * 4);
    $display("reset_values_wrong = %0d",
             {done, cal_error, code1, code2, code3, code4} !== {2'b00, {4{dut.START_CODE}}});
    #(PERIOD_PS / 3) rst_n = 1'b1;
    start = 1'b0;
    clock_cycles(200, 1'b0);

    watching = 1'b0;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
