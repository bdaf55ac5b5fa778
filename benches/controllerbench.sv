// ---------------------------------------------------------------------------
// controllerbench.sv    trim controller searches on the comparator model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// Lane: controller, its model, and a reference search
// ---------------------------------------------------------------------------

module controllerlane #(
    parameter int  INDEX    = 0,
    parameter real OFFSET_V = 0.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       en,
    input  logic [5:0] fuse,
    output logic [5:0] trim,
    output logic [5:0] code,
    output logic       done,
    output logic       comp,
    output logic [5:0] expected,
    output logic [5:0] static_code,
    output logic       marginal,
    output logic       ready
);

  localparam real RefV = 0.55;
  localparam real Vdd  = 1.2;
  localparam real Temp = 27.0;

  // The controller samples the comparator 4 clocks after it sets a trial
  // bit. The reference search reads the model at that time and again after
  // a long wait, and decides on the second reading. A residual that is
  // still undecided at the first reading, or that the model's static trip
  // places on the other side, marks the lane as marginal.
  localparam real WindowNs = 2000.0;
  localparam real SettleNs = 25000.0;

  logic [5:0] reference_trim;
  logic       early;
  logic       model_test;
  logic       model_en;
  logic [5:0] model_trim;

  trim_controller dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .test    (test),
      .en      (en),
      .comp_out(comp),
      .fuse    (fuse),
      .trim    (trim),
      .code    (code),
      .done    (done)
  );

  // The reference search drives the model until it is ready, then the
  // controller does.
  assign model_test = ready ? test : 1'b1;
  assign model_trim = ready ? trim : reference_trim;
  assign model_en   = ready ? en : 1'b1;

  riobulkcomp_model model (
      .inp  (RefV),
      .inn  (RefV),
      .ref_v(RefV),
      .vdd  (Vdd),
      .temp (Temp),
      .test (model_test),
      .trim (model_trim),
      .hyst (2'b00),
      .en   (model_en),
      .out  (comp)
  );

  // Reference search
  initial begin
    model.offset_v = OFFSET_V;
    ready          = 1'b0;
    marginal       = 1'b0;
    expected       = 6'bxxxxxx;
    reference_trim = 6'd0;
    #(SettleNs);

    for (int position = 5; position >= 0; position--) begin
      reference_trim[position] = 1'b1;
      #(WindowNs);
      early = comp;
      #(SettleNs - WindowNs);
      if (early !== comp) begin
        marginal = 1'b1;
      end
      if (comp === 1'b1) begin
        reference_trim[position] = 1'b0;
      end else if (comp !== 1'b0) begin
        reference_trim = 6'bxxxxxx;
      end
    end

    // The same search on the model's static trip, with the test unit added
    static_code = 6'd0;
    for (int position = 5; position >= 0; position--) begin
      static_code[position] = 1'b1;
      if (model.trip_v(static_code, 1'b1, Vdd, Temp) < 0.0) begin
        static_code[position] = 1'b0;
      end
    end

    if (static_code !== reference_trim) begin
      marginal = 1'b1;
    end
    expected = reference_trim;
    ready    = 1'b1;
    $display("lane %2d  offset %8.2f mV  expected %2d  static %2d  marginal %0d  trip %6.3f mV",
             INDEX, 1.0e3 * OFFSET_V, expected, static_code, marginal,
             1.0e3 * model.trip_v(expected, 1'b1, Vdd, Temp));
  end

endmodule

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------

module controllerbench;

  localparam real HalfPeriod = 250.0;  // 2 MHz clock
  localparam int  Lanes      = 17;
  localparam int  Watched    = 60;     // clocks watched after a search starts
  localparam int  FirstTrial = 8;
  localparam int  BitClocks  = 6;
  localparam int  DoneClock  = 44;
  localparam int  Beyond     = 3;      // lanes beyond the trim range at each end

  logic       clk;
  logic       clk_on;
  logic       rst_n;
  logic       test;
  logic       en;
  logic [5:0] fuse;

  logic [5:0] trim_of     [Lanes];
  logic [5:0] code_of     [Lanes];
  logic       done_of     [Lanes];
  logic       comp_of     [Lanes];
  logic [5:0] expected_of [Lanes];
  logic [5:0] static_of   [Lanes];
  logic       marginal_of [Lanes];
  logic       ready_of    [Lanes];

  logic [5:0] trim_at [Lanes][1:Watched];
  logic [5:0] code_at [Lanes][1:Watched];
  logic       done_at [Lanes][1:Watched];
  logic       comp_at [Lanes][1:Watched];

  logic [5:0] last_code [Lanes];

  int failures;
  int checks;

  // ---------------------------------------------------------------------------
  // Lanes, in order of rising offset
  // ---------------------------------------------------------------------------

  function automatic real lane_offset(input int lane);
    case (lane)
      0:       return -150.0e-3;
      1:       return  -80.0e-3;
      2:       return  -68.0e-3;
      3:       return  -65.8e-3;
      4:       return  -60.0e-3;
      5:       return  -30.0e-3;
      6:       return  -10.0e-3;
      7:       return   -2.0e-3;
      8:       return    0.0;
      9:       return    3.0e-3;
      10:      return   12.0e-3;
      11:      return   35.0e-3;
      12:      return   60.0e-3;
      13:      return   68.4e-3;
      14:      return   71.0e-3;
      15:      return   80.0e-3;
      default: return  150.0e-3;
    endcase
  endfunction

  for (genvar i = 0; i < Lanes; i++) begin : lane
    controllerlane #(.INDEX(i), .OFFSET_V(lane_offset(i))) unit (
        .clk        (clk),
        .rst_n      (rst_n),
        .test       (test),
        .en         (en),
        .fuse       (fuse),
        .trim       (trim_of[i]),
        .code       (code_of[i]),
        .done       (done_of[i]),
        .comp       (comp_of[i]),
        .expected   (expected_of[i]),
        .static_code(static_of[i]),
        .marginal   (marginal_of[i]),
        .ready      (ready_of[i])
    );
  end

  initial clk = 1'b0;
  always #(HalfPeriod) clk = clk_on ? ~clk : 1'b0;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(input bit good, input int lane, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL at %0t, lane %0d: %s", $realtime, lane, what);
    end
  endtask

  function automatic bit known6(input logic [5:0] value);
    return ^value !== 1'bx;
  endfunction

  // Every lane's TRIM equals FUSE now
  task automatic check_fuse_all(input string where);
    for (int lane = 0; lane < Lanes; lane++) begin
      check(trim_of[lane] === fuse, lane,
            $sformatf("%s: trim %b, fuse %b", where, trim_of[lane], fuse));
    end
  endtask

  // Every lane's outputs at their values after a reset
  task automatic check_reset_all(input string where);
    for (int lane = 0; lane < Lanes; lane++) begin
      check(code_of[lane] === 6'd0 && done_of[lane] === 1'b0, lane,
            $sformatf("%s: code %b, done %b", where, code_of[lane], done_of[lane]));
    end
  endtask

  // Wait for the next rising edge, then a quarter period, so that inputs
  // change well away from the edges.
  task automatic between_edges();
    @(posedge clk);
    #(HalfPeriod / 2);
  endtask

  // Record every lane for Watched clocks. Clock 1 is the next rising edge.
  // The comparator is read at the edge, the controller 1 ns after it.
  task automatic record_search();
    for (int n = 1; n <= Watched; n++) begin
      @(posedge clk);
      for (int lane = 0; lane < Lanes; lane++) begin
        comp_at[lane][n] = comp_of[lane];
      end
      #1;
      for (int lane = 0; lane < Lanes; lane++) begin
        trim_at[lane][n] = trim_of[lane];
        code_at[lane][n] = code_of[lane];
        done_at[lane][n] = done_of[lane];
      end
    end
  endtask

  // Bit timing, decisions and the code found, from a recorded search
  task automatic check_search(input int lane, input string where);
    logic [5:0] above;
    logic [5:0] result;
    int         change;
    int         position;
    int         distance;
    bit         held;
    bit         zero;
    bit         low;

    // search register empty until the first trial
    zero = 1'b1;
    for (int n = 1; n < FirstTrial; n++) begin
      zero &= trim_at[lane][n] === 6'd0;
    end
    check(zero, lane, $sformatf("%s: trim not 0 before clock %0d", where, FirstTrial));

    // trial bits
    for (int k = 0; k < 6; k++) begin
      change   = FirstTrial + k * BitClocks;
      position = 5 - k;
      held     = 1'b1;
      for (int n = change; n < change + BitClocks; n++) begin
        held &= trim_at[lane][n] === trim_at[lane][change];
      end
      check(held && trim_at[lane][change] !== trim_at[lane][change - 1], lane,
            $sformatf("%s: trial bit %0d not set at clock %0d and held %0d clocks",
                      where, position, change, BitClocks));

      above = (k == 0) ? 6'd0 : trim_at[lane][change - 1] >> (position + 2);
      check(trim_at[lane][change] >> (position + 2) === above
            && trim_at[lane][change][position] === 1'b1
            && (trim_at[lane][change] & ((6'd1 << position) - 6'd1)) === 6'd0,
            lane, $sformatf("%s: clock %0d: trim %b for trial bit %0d", where, change,
                            trim_at[lane][change], position));

      // The bit set at the last change is kept when the comparator was low
      // 2 clocks before this one.
      if (k > 0) begin
        low = comp_at[lane][change - 2] === 1'b0;
        check(trim_at[lane][change][position + 1] === low, lane,
              $sformatf("%s: clock %0d: bit %0d is %b with the comparator %b", where,
                        change, position + 1, trim_at[lane][change][position + 1],
                        comp_at[lane][change - 2]));
      end
    end

    low = comp_at[lane][DoneClock - 2] === 1'b0;
    check(code_at[lane][DoneClock][0] === low, lane,
          $sformatf("%s: clock %0d: bit 0 is %b with the comparator %b", where, DoneClock,
                    code_at[lane][DoneClock][0], comp_at[lane][DoneClock - 2]));

    // DONE timing
    low = 1'b1;
    for (int n = 3; n < DoneClock; n++) begin
      low &= done_at[lane][n] === 1'b0;
    end
    check(low, lane, $sformatf("%s: done not low from clock 3 to %0d", where, DoneClock - 1));
    held = 1'b1;
    for (int n = DoneClock; n <= Watched; n++) begin
      held &= done_at[lane][n] === 1'b1;
    end
    check(held, lane, $sformatf("%s: done not high from clock %0d", where, DoneClock));

    // CODE and TRIM after the search
    result = code_at[lane][DoneClock];
    held   = known6(result);
    for (int n = DoneClock; n <= Watched; n++) begin
      held &= code_at[lane][n] === result && trim_at[lane][n] === result;
    end
    check(held, lane, $sformatf("%s: code %b and trim %b not held from clock %0d", where,
                                result, trim_at[lane][DoneClock], DoneClock));

    // A residual at a code boundary leaves the model undecided when the
    // controller samples it, so either neighbouring code is then correct.
    distance = known6(result) && known6(expected_of[lane])
             ? (result > expected_of[lane] ? result - expected_of[lane]
                                           : expected_of[lane] - result) : 99;
    check(distance == 0 || (distance == 1 && marginal_of[lane]), lane,
          $sformatf("%s: code %0d, expected %0d (marginal %0d)", where, result,
                    expected_of[lane], marginal_of[lane]));
    last_code[lane] = result;
  endtask

  // Record a search that starts at the next edge and check every lane.
  task automatic checked_search(input string where);
    #1;
    for (int lane = 0; lane < Lanes; lane++) begin
      check(trim_of[lane] === 6'd0, lane,
            $sformatf("%s: trim %b, not 0 as the search starts", where, trim_of[lane]));
    end
    record_search();
    for (int lane = 0; lane < Lanes; lane++) begin
      check_search(lane, where);
    end
  endtask

  // Raise TEST between edges, with EN high.
  task automatic full_search(input string where);
    between_edges();
    test = 1'b1;
    checked_search(where);
  endtask

  // Raise EN between edges, with TEST high.
  task automatic enabled_search(input string where);
    between_edges();
    en = 1'b1;
    checked_search(where);
  endtask

  // Watch every lane for Watched clocks in which no search may run. TRIM
  // must stay at 0 with TEST high and at FUSE with TEST low, CODE at the
  // last code found and DONE at done_value. The model must hold its output
  // low while EN is low.
  task automatic watch_idle(input logic done_value, input string where);
    bit    quiet [Lanes];
    bit    low   [Lanes];
    string level;
    level = test ? "0" : "fuse";
    for (int lane = 0; lane < Lanes; lane++) begin
      quiet[lane] = 1'b1;
      low[lane]   = 1'b1;
    end
    for (int n = 0; n < Watched; n++) begin
      @(posedge clk);
      #1;
      for (int lane = 0; lane < Lanes; lane++) begin
        quiet[lane] &= trim_of[lane] === (test ? 6'd0 : fuse) && code_of[lane] === last_code[lane]
                     && done_of[lane] === done_value;
        low[lane]   &= en !== 1'b0 || comp_of[lane] === 1'b0;
      end
    end
    for (int lane = 0; lane < Lanes; lane++) begin
      check(quiet[lane], lane,
            $sformatf("%s: trim left %s, code changed or done not %b", where, level,
                      done_value));
      check(low[lane], lane, $sformatf("%s: comparator high with EN low", where));
    end
  endtask

  // Lower EN between clocks `clocks` and `clocks` + 1 of a search and hold
  // it low, then raise it and check the new search from its start. EN
  // still high at clock 42 would complete the search, because of the
  // synchroniser. The search register clears on the fourth edge after EN
  // falls, so the watch starts there.
  task automatic disabled_search(input int clocks);
    string where;
    where = $sformatf("EN dropped after clock %0d", clocks);
    between_edges();
    test = 1'b1;
    repeat (clocks) @(posedge clk);
    #(HalfPeriod / 2);
    en = 1'b0;
    repeat (3) @(posedge clk);
    watch_idle(1'b0, where);
    enabled_search({where, ", search after EN rose"});
    between_edges();
    test = 1'b0;
  endtask

  // Lower TEST between clocks `clocks` and `clocks` + 1 of a search, then
  // watch TRIM follow FUSE at once and DONE stay low. TEST still high at
  // clock 42 would complete the search, because of the synchroniser.
  task automatic abandoned_search(input int clocks, input logic [5:0] fuse_value);
    string where;
    bit    quiet [Lanes];
    where = $sformatf("TEST dropped after clock %0d", clocks);
    fuse  = fuse_value;
    between_edges();
    test = 1'b1;
    repeat (clocks) @(posedge clk);
    #(HalfPeriod / 2);
    test = 1'b0;
    #1;
    check_fuse_all({where, ", at once"});
    for (int lane = 0; lane < Lanes; lane++) begin
      quiet[lane] = 1'b1;
    end
    for (int n = 0; n < Watched; n++) begin
      @(posedge clk);
      #1;
      for (int lane = 0; lane < Lanes; lane++) begin
        quiet[lane] &= done_of[lane] === 1'b0 && trim_of[lane] === fuse
                     && code_of[lane] === last_code[lane];
      end
    end
    for (int lane = 0; lane < Lanes; lane++) begin
      check(quiet[lane], lane,
            $sformatf("%s: done rose, trim left fuse or code changed", where));
    end
  endtask

  // Assert RST_N after clock `clocks` of a search, hold it 3 clocks and
  // release it with TEST high, which starts a new search.
  task automatic reset_during_search(input int clocks);
    string where;
    where = $sformatf("RST_N asserted after clock %0d", clocks);
    between_edges();
    test = 1'b1;
    repeat (clocks) @(posedge clk);
    #(HalfPeriod / 2);
    rst_n = 1'b0;
    #1;
    for (int held = 0; held < 4; held++) begin
      check_reset_all($sformatf("%s, held %0d clocks", where, held));
      for (int lane = 0; lane < Lanes; lane++) begin
        check(trim_of[lane] === 6'd0, lane,
              $sformatf("%s, held %0d clocks: trim %b", where, held, trim_of[lane]));
      end
      @(posedge clk);
      #1;
    end
    #(HalfPeriod / 2);
    rst_n = 1'b1;
    for (int lane = 0; lane < Lanes; lane++) begin
      last_code[lane] = 6'd0;
    end
    record_search();
    for (int lane = 0; lane < Lanes; lane++) begin
      check_search(lane, {where, ", search after release"});
    end
  endtask

  // Walk FUSE with the clock stopped and check TRIM follows it.
  task automatic walk_fuse(input string where);
    logic [5:0] values [10];
    values = '{6'd0, 6'd63, 6'd1, 6'd2, 6'd4, 6'd8, 6'd16, 6'd32, 6'h2a, 6'h15};
    foreach (values[i]) begin
      fuse = values[i];
      #5;
      check_fuse_all($sformatf("%s, fuse %b", where, values[i]));
    end
  endtask

  // Expected codes from the reference searches
  task automatic check_references();
    for (int lane = 0; lane < Lanes; lane++) begin
      check(known6(expected_of[lane]), lane, "reference search gave no code");
      check(expected_of[lane] === static_of[lane]
            || expected_of[lane] - static_of[lane] == 1
            || static_of[lane] - expected_of[lane] == 1,
            lane, $sformatf("reference code %0d, static trip gives %0d",
                            expected_of[lane], static_of[lane]));
      if (lane > 0) begin
        check(expected_of[lane] >= expected_of[lane - 1], lane,
              $sformatf("expected code %0d below lane %0d's %0d at a lower offset",
                        expected_of[lane], lane - 1, expected_of[lane - 1]));
      end
    end
    for (int i = 0; i < Beyond; i++) begin
      check(expected_of[i] === 6'd0, i, "expected code not 0 beyond the range");
      check(expected_of[Lanes - 1 - i] === 6'd63, Lanes - 1 - i,
            "expected code not 63 beyond the range");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 1, " ns", 0);
    failures = 0;
    checks   = 0;
    clk_on   = 1'b0;
    rst_n    = 1'b1;
    test     = 1'b0;
    en       = 1'b1;
    fuse     = 6'd0;
    #50;
    rst_n = 1'b0;
    #50;

    // FUSE without a clock
    walk_fuse("clock stopped, reset held");
    check_reset_all("clock stopped, reset held");
    rst_n = 1'b1;
    #10;
    walk_fuse("clock stopped, reset released");

    // reference codes
    for (int lane = 0; lane < Lanes; lane++) begin
      while (ready_of[lane] !== 1'b1) #1000;
    end
    check_references();

    // full search, then TEST lowered
    clk_on = 1'b1;
    fuse   = 6'h2a;
    repeat (4) @(posedge clk);
    #1;
    check_fuse_all("TEST low, clock running");
    full_search("first search");
    repeat (5) @(posedge clk);
    #(HalfPeriod / 2);
    test = 1'b0;
    #1;
    check_fuse_all("TEST lowered after the search");
    repeat (10) @(posedge clk);
    #1;
    for (int lane = 0; lane < Lanes; lane++) begin
      check(done_of[lane] === 1'b1 && code_of[lane] === last_code[lane], lane,
            $sformatf("after the search: code %b, done %b", code_of[lane], done_of[lane]));
    end

    // abandoned searches
    abandoned_search(8, 6'h15);
    abandoned_search(25, 6'h33);
    abandoned_search(41, 6'h0c);
    full_search("search after abandoned ones");
    between_edges();
    test = 1'b0;

    // reset during a search
    reset_during_search(20);
    between_edges();
    test = 1'b0;

    // EN low with TEST low: TRIM follows FUSE and no search starts
    between_edges();
    en = 1'b0;
    walk_fuse("EN low, TEST low");
    fuse = 6'h2d;
    watch_idle(1'b1, "EN low, TEST low");

    // EN low before TEST: no search until EN rises
    between_edges();
    test = 1'b1;
    watch_idle(1'b1, "EN low, TEST raised");
    enabled_search("EN raised with TEST high");

    // EN lowered after a finished search: a new search on its return
    between_edges();
    en = 1'b0;
    repeat (3) @(posedge clk);
    watch_idle(1'b1, "EN lowered after the search");
    enabled_search("EN raised after the search");
    between_edges();
    test = 1'b0;

    // EN lowered and raised during a search
    disabled_search(20);
    disabled_search(41);

    // FUSE without a clock after the searches
    #(4 * HalfPeriod);
    clk_on = 1'b0;
    #(4 * HalfPeriod);
    walk_fuse("clock stopped after the searches");
    for (int lane = 0; lane < Lanes; lane++) begin
      check(done_of[lane] === 1'b1 && code_of[lane] === last_code[lane], lane,
            $sformatf("clock stopped: code %b, done %b", code_of[lane], done_of[lane]));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A bench that hangs fails instead of running on.
  initial begin
    #5ms;
    $fatal(1, "controllerbench: time limit reached");
  end

endmodule
