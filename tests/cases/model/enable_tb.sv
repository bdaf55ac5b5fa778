// ---------------------------------------------------------------------------
// enable_tb.sv    OUT of the model around EN edges
// ---------------------------------------------------------------------------
// INP sits 20 mV above the trip. EN starts high, falls at 1 us and rises at
// 2 us. It then falls at 8 us, rises at 8.5 us, falls again at 9.5 us,
// during the wake, and rises for good at 10 us. From 16 us INP sits 20 mV
// below the trip, and EN falls at 20 us and rises at 21 us.

`timescale 1ns / 1ps

module enable_tb;

  real        inp = 0.57, inn = 0.55, ref_v = 0.55, vdd = 1.2, temp = 27.0;
  logic       test = 1'b0;
  logic [5:0] trim = 6'd32;
  logic [1:0] hyst = 2'b00;
  logic       en   = 1'b1;
  logic       out;
  real        rose_at = 0.0;
  int         edges_below = 0;

  riobulkcomp_model model (.*);

  always @(posedge out) rose_at = $realtime;
  always @(out) if ($realtime > 20000.0) edges_below++;

  initial begin
    #1000;
    $display("out_at_start = %0d", out);
    en = 1'b0;
    #1;
    $display("out_disabled = %0d", out);
    #999;
    en = 1'b1;
    #6000;
    $display("wake_ns = %.3f", rose_at - 2000.0);

    en = 1'b0;
    #500;
    en = 1'b1;
    #1000;
    en = 1'b0;
    #500;
    en = 1'b1;
    #6000;
    $display("rewake_ns = %.3f", rose_at - 10000.0);

    inp = 0.53;
    #4000;
    en = 1'b0;
    #1000;
    en = 1'b1;
    #6000;
    $display("out_below = %0d", out);
    $display("edges_below = %0d", edges_below);
    $finish;
  end

endmodule
