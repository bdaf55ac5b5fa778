// ---------------------------------------------------------------------------
// controllerreset.sv    unknown outputs of the trim controller after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module controllerreset;

  localparam real HalfPeriod = 250.0;  // 2 MHz clock

  logic       clk;
  logic       clk_on;
  logic       rst_n;
  logic       test;
  logic       en;
  logic       comp_out;
  logic [5:0] fuse;
  logic [5:0] trim;
  logic [5:0] code;
  logic       done;

  int unknown_bits;  // output bits seen X or Z, over all checks
  int checks;        // checks made

  trim_controller dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .test    (test),
      .en      (en),
      .comp_out(comp_out),
      .fuse    (fuse),
      .trim    (trim),
      .code    (code),
      .done    (done)
  );

  initial clk = 1'b0;
  always #(HalfPeriod) clk = clk_on ? ~clk : 1'b0;

  // Count the output bits that are X or Z now. With_trim 0 leaves trim
  // out, for checks made while test or fuse is unknown (trim = test ?
  // search register : fuse, so it is unknown then by design).
  task automatic check_some(input bit with_trim, input string where);
    logic [12:0] outs;
    int          bad;
    outs = {with_trim ? trim : 6'b000000, code, done};
    bad  = 0;
    for (int i = 0; i < 13; i++) begin
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        bad++;
      end
    end
    checks++;
    unknown_bits += bad;
    if (bad != 0) begin
      $display("unknown: %0d bit(s) at %0t ns, %s: trim=%b code=%b done=%b",
               bad, $time, where, trim, code, done);
    end
  endtask

  task automatic check(input string where);
    check_some(1'b1, where);
  endtask

  // Check after each of n clocks, half a period after the rising edge.
  task automatic check_clocks(input int n, input string where);
    for (int i = 0; i < n; i++) begin
      @(posedge clk);
      #(HalfPeriod);
      check(where);
    end
  endtask

  // Assert reset, make the inputs known, check, release, check. The inputs
  // are made known while reset is held because with TEST low TRIM follows
  // FUSE by design, so an unknown FUSE is not a controller fault.
  task automatic reset_and_check(input logic t, input logic c,
                                 input logic [5:0] f, input int n,
                                 input string where);
    rst_n = 1'b0;
    #(HalfPeriod / 2);
    check_some(1'b0, {where, ", reset held, inputs unknown"});
    test     = t;
    en       = 1'b1;
    comp_out = c;
    fuse     = f;
    #(HalfPeriod / 2);
    check({where, ", reset held"});
    @(posedge clk);
    #(HalfPeriod / 2);
    check({where, ", reset held one clock"});
    rst_n = 1'b1;
    #1;
    check({where, ", reset released"});
    check_clocks(n, where);
  endtask

  initial begin
    unknown_bits = 0;
    checks       = 0;

    // 1. Power-up: every input unknown, then reset with test low.
    clk_on   = 1'b1;
    rst_n    = 1'bx;
    test     = 1'bx;
    en       = 1'bx;
    comp_out = 1'bx;
    fuse     = 6'bxxxxxx;
    repeat (3) @(posedge clk);
    #(HalfPeriod / 3);
    reset_and_check(1'b0, 1'b0, 6'h15, 4, "power-up, test low");

    // 2. Reset in the middle of a search, comp_out and fuse unknown
    //    when it is applied, test still high at release: a new search
    //    starts and is checked at every clock to its end.
    test     = 1'b1;
    comp_out = 1'b0;
    repeat (20) @(posedge clk);
    comp_out = 1'bx;
    fuse     = 6'bxxxxxx;
    #(HalfPeriod / 3);
    reset_and_check(1'b1, 1'b1, 6'h2a, 50, "mid-search, test high");

    // 3. Reset after a finished search, test low, comp_out unknown.
    comp_out = 1'b0;
    test     = 1'b0;
    repeat (4) @(posedge clk);
    test = 1'b1;
    repeat (50) @(posedge clk);
    test     = 1'b0;
    comp_out = 1'bx;
    fuse     = 6'bxxxxxx;
    #(HalfPeriod / 3);
    reset_and_check(1'b0, 1'b1, 6'h3f, 4, "after a search, test low");

    // 4. Reset with the clock stopped: it must act without a clock.
    test = 1'b1;
    repeat (30) @(posedge clk);
    clk_on = 1'b0;
    #(4 * HalfPeriod);
    comp_out = 1'bx;
    fuse     = 6'bxxxxxx;
    rst_n    = 1'b0;
    #10;
    check_some(1'b0, "clock stopped, reset held, inputs unknown");
    comp_out = 1'b0;
    fuse     = 6'h00;
    #10;
    check("clock stopped, reset held");
    rst_n = 1'b1;
    #10;
    check("clock stopped, reset released");
    clk_on = 1'b1;
    check_clocks(50, "clock restarted, test high");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

  // A bench that hangs fails instead of running on.
  initial begin
    #1ms;
    $fatal(1, "controllerreset: time limit reached");
  end

endmodule
