// Self-checking bench of the calibration logic (rtl/cal_ctrl.sv) around a behavioural converter.
// Comparator k has offset off_k and trim step STEP: its threshold is
// tap_k + off_k + STEP (code_k - 8), a half step lower while CAL is high. The converter samples on
// CLK falling and puts D_k on dout[6-k], and its complement on the other five bits, before the
// next rising edge. Each offset set is calibrated from a reset and checked; one run is cut by a
// reset in comparator 3's search.

`timescale 1ns / 1ps

module cal_ctrl_tb;

  localparam int PERIOD = 10;             // ns
  localparam int VREF = 1000000;          // uV
  parameter int STEP = 1800;              // trim step, uV; the bench also runs 1500 and 2500
  localparam int HALF = STEP / 2;
  // offsets that a code cancels within a half step: code 15 reaches -7.5 steps, code 0 +8.5
  localparam int LOW = -15 * HALF;
  localparam int HIGH = 17 * HALF;
  localparam int LIMIT = 40;              // clocks from reset release to cal_done
  localparam int WAIT = 64;               // clocks before a run is given up
  localparam int HOLD = 24;               // clocks watched after cal_done
  localparam int FIXED = 14;
  localparam int DRAWN = 4;
  localparam int CUT = FIXED + DRAWN;     // run cut by a reset, then a restart
  localparam int RUNS = CUT + 2;
  localparam int SPREAD = 2 * STEP;       // drawn offsets reach this far past the range
  localparam int TIME_LIMIT = 100000;     // ns

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  dout = 6'b0;
  logic        cal;
  logic [5:0]  tap;
  logic [23:0] trim;
  logic        cal_done;

  cal_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int offset [6];                         // uV, comparator k at index k - 1
  // fixed seeds
  int offset_state = 1;
  int dout_state = 2;
  int failures = 0;
  int checks = 0;
  int worst = 0;

  function automatic void check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endfunction

  function automatic void summary();
    $display("failures = %0d", failures);
    $display("cal_clocks = %0d", worst);
    $display("checks = %0d", checks);
  endfunction

  // offset sets

  string names [RUNS] = '{
    "zero", "positive", "positive reversed", "negative", "negative reversed",
    "both signs", "both signs reversed", "range ends", "range ends reversed",
    "beyond ends", "beyond ends reversed", "half-step ties", "near ties", "near ties reversed",
    "drawn 1", "drawn 2", "drawn 3", "drawn 4", "cut", "restart"};

  function automatic int drawn_offset();
    int span = HIGH - LOW + 2 * SPREAD + 1;
    int value = $random(offset_state) % span;
    if (value < 0) value += span;
    return LOW - SPREAD + value;
  endfunction

  function automatic void reverse_offsets();
    int swap;
    for (int k = 0; k < 3; k++) begin
      swap = offset[k];
      offset[k] = offset[5 - k];
      offset[5 - k] = swap;
    end
  endfunction

  function automatic void load(int run);
    case (run)
      0:       offset = '{0, 0, 0, 0, 0, 0};
      1, 2:    offset = '{700, 2500, 4300, 7900, 11500, 15000};
      3, 4:    offset = '{-600, -2400, -4600, -7700, -10300, -13300};
      5, 6:    offset = '{5200, -3100, 12600, -9900, 300, -13000};
      7, 8:    offset = '{LOW, HIGH, LOW, LOW, HIGH, HIGH};
      9, 10:   offset = '{LOW - 1, HIGH + 1, -20000, 25000, -60000, 60000};
      // D_k flips exactly here: the search must settle on either neighbour
      11:      offset = '{HALF, -HALF, 3 * HALF, -3 * HALF, 5 * HALF, -7 * HALF};
      12, 13:  offset = '{HALF - 1, HALF + 1, -HALF + 1, -HALF - 1, LOW + 1, HIGH - 1};
      CUT:     offset = '{6000, -5000, 3000, -2000, 1000, -500};
      CUT + 1: offset = '{-9000, 8000, -7000, 6000, -5000, 4000};
      default: for (int k = 0; k < 6; k++) offset[k] = drawn_offset();
    endcase
    case (run)
      2, 4, 6, 8, 10, 13: reverse_offsets();
      default: ;
    endcase
  endfunction

  // converter

  function automatic int tap_uv(int k);
    return VREF >> k;
  endfunction

  // D_k while comparator k is under calibration, else a conversion of a random input
  function automatic logic [5:0] converter_word();
    int k;
    logic [3:0] nibble;
    int code;
    logic decision;
    logic [5:0] word;
    if (cal !== 1'b1 || $isunknown(tap) || !$onehot(tap)) return $random(dout_state);
    k = $clog2(tap) + 1;
    nibble = trim[4 * (k - 1) +: 4];
    if ($isunknown(nibble)) return 6'bx;
    code = nibble;
    decision = tap_uv(k) > tap_uv(k) + offset[k - 1] + STEP * (code - 8) - HALF;
    word = {6{~decision}};
    word[6 - k] = decision;
    return word;
  endfunction

  always @(negedge clk) dout <= #1 converter_word();

  // tap one-hot while cal, zero otherwise
  always @(negedge clk) begin
    if (cal === 1'b1)
      check(!$isunknown(tap) && $onehot(tap), $sformatf("tap %b not one-hot during calibration", tap));
    else
      check(cal === 1'b0 && tap === 6'b0, $sformatf("tap %b with cal %b", tap, cal));
  end

  // checks

  function automatic void check_reset(string when);
    check(cal === 1'b0, $sformatf("%s: cal %b in reset", when, cal));
    check(tap === 6'b0, $sformatf("%s: tap %b in reset", when, tap));
    check(trim === {6{4'b1000}}, $sformatf("%s: trim %h in reset", when, trim));
    check(cal_done === 1'b0, $sformatf("%s: cal_done %b in reset", when, cal_done));
  endfunction

  function automatic void check_code(string name, int k);
    logic [3:0] nibble = trim[4 * (k - 1) +: 4];
    int code = nibble;
    int error;
    if ($isunknown(nibble)) begin
      check(1'b0, $sformatf("%s: comparator %0d code %b", name, k, nibble));
      return;
    end
    error = offset[k - 1] + STEP * (code - 8);
    if (offset[k - 1] > HIGH)
      check(code == 0, $sformatf("%s: comparator %0d, offset %0d uV above the range, code %0d not 0",
                                 name, k, offset[k - 1], code));
    else if (offset[k - 1] < LOW)
      check(code == 15, $sformatf("%s: comparator %0d, offset %0d uV below the range, code %0d not 15",
                                  name, k, offset[k - 1], code));
    else
      check(error >= -HALF && error <= HALF,
            $sformatf("%s: comparator %0d, offset %0d uV, code %0d leaves the threshold %0d uV from its tap",
                      name, k, offset[k - 1], code, error));
  endfunction

  // runs

  initial begin
    int clocks;
    logic [23:0] done_trim;
    logic [23:0] cut_trim;
    for (int run = 0; run < RUNS; run++) begin
      if (rst_n !== 1'b0) begin
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check_reset(names[run]);
      end
      load(run);
      @(negedge clk);
      #(PERIOD / 4) rst_n = 1'b1;

      if (run == CUT) begin
        for (clocks = 0; clocks < WAIT && tap !== 6'b000100; clocks++) @(posedge clk) #1;
        check(tap === 6'b000100, "cut: comparator 3 never under calibration");
        // past comparator 3's second decision
        repeat (2) @(posedge clk);
        #(PERIOD / 4) cut_trim = trim;
        rst_n = 1'b0;
        #1 check_reset("reset during comparator 3's search");
        $display("cut: trim %h before the reset, %h after", cut_trim, trim);
      end else begin
        clocks = 0;
        while (clocks < WAIT && cal_done !== 1'b1) begin
          @(posedge clk) #1;
          clocks++;
        end
        if (clocks > worst) worst = clocks;
        $display("case %s: %0d clocks, codes %0d %0d %0d %0d %0d %0d", names[run], clocks,
                 trim[3:0], trim[7:4], trim[11:8], trim[15:12], trim[19:16], trim[23:20]);
        check(cal_done === 1'b1, $sformatf("%s: no cal_done within %0d clocks", names[run], WAIT));
        check(clocks <= LIMIT, $sformatf("%s: cal_done after %0d clocks, over %0d", names[run], clocks, LIMIT));
        check(cal === 1'b0, $sformatf("%s: cal %b with cal_done", names[run], cal));
        for (int k = 1; k <= 6; k++) check_code(names[run], k);

        done_trim = trim;
        repeat (HOLD) begin
          @(posedge clk) #1;
          check(cal === 1'b0, $sformatf("%s: cal %b after cal_done", names[run], cal));
          check(tap === 6'b0, $sformatf("%s: tap %b after cal_done", names[run], tap));
          check(trim === done_trim,
                $sformatf("%s: trim %h moved from %h after cal_done", names[run], trim, done_trim));
          check(cal_done === 1'b1, $sformatf("%s: cal_done %b after it rose", names[run], cal_done));
        end
      end
    end
    summary();
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    check(1'b0, $sformatf("simulation still running at %0d ns", TIME_LIMIT));
    summary();
    $finish;
  end

endmodule
