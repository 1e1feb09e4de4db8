// Reset test of the calibration logic (rtl/cal_ctrl.sv): no output may be unknown after reset, with
// the clock stopped, with it running, through a calibration after release, and at resets after and
// within a calibration.

`timescale 1ns / 1ps

module reset_tb;

  localparam int PERIOD = 10;             // ns
  localparam int RELEASED = 40;           // clocks checked after release, past cal_done
  localparam int CUT = 15;                // clock of the reset within the calibration
  localparam int TIME_LIMIT = 10000;      // ns

  logic        clk = 1'b0;
  logic        running = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  dout = 6'b101100;
  logic        cal;
  logic [5:0]  tap;
  logic [23:0] trim;
  logic        cal_done;
  logic [31:0] outs;

  assign outs = {cal, tap, trim, cal_done};

  cal_ctrl dut (.*);

  always #(PERIOD / 2) if (running) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int unknown = 0;                        // output bits found x or z, summed over the checks

  function automatic void check(string when);
    int found = 0;
    for (int bit_index = 0; bit_index < $bits(outs); bit_index++)
      if (outs[bit_index] !== 1'b0 && outs[bit_index] !== 1'b1) found++;
    checks++;
    unknown += found;
    if (found > 0) begin
      failures++;
      $display("FAIL: %0d output bits unknown %s: cal %b tap %b trim %h cal_done %b",
               found, when, cal, tap, trim, cal_done);
    end
  endfunction

  function automatic void summary();
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
  endfunction

  initial begin
    #2 rst_n = 1'b0;
    #1 check("in reset with the clock stopped");

    running = 1'b1;
    repeat (3) begin
      @(posedge clk) #1;
      check("in reset with the clock running");
    end

    @(negedge clk) #(PERIOD / 4) rst_n = 1'b1;
    for (int clocks = 1; clocks <= RELEASED; clocks++) begin
      @(posedge clk) #1;
      check($sformatf("%0d clocks after release", clocks));
      dout = {dout[4:0], dout[5]};
    end

    #(PERIOD / 4) rst_n = 1'b0;
    #1 check("at a reset after the calibration");
    @(negedge clk) #(PERIOD / 4) rst_n = 1'b1;
    for (int clocks = 1; clocks <= CUT; clocks++) begin
      @(posedge clk) #1;
      check($sformatf("%0d clocks after the second release", clocks));
      dout = {dout[4:0], dout[5]};
    end
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check("at a reset within the calibration");

    summary();
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    failures++;
    $display("FAIL: simulation still running at %0d ns", TIME_LIMIT);
    summary();
    $finish;
  end

endmodule
