// ---------------------------------------------------------------------------
// test_mode_tb.sv    test mode well residual for the model tests
// ---------------------------------------------------------------------------
// TEST is high and INP is stepped to 20 mV above the test-mode trip at 1 us.
// OUT rises only if the wells see the pins' difference, scaled by the
// feedthrough.

`timescale 1ns / 1ps

module test_mode_tb;

  real        inp = 0.55, inn = 0.55, ref_v = 0.55, vdd = 1.2, temp = 27.0;
  logic       test = 1'b1;
  logic [5:0] trim = 6'd32;
  logic [1:0] hyst = 2'b00;
  logic       en   = 1'b1;
  logic       out;
  real        trip;

  riobulkcomp_model model (.*);

  initial begin
    #1;
    trip = model.trip_v(6'd32, 1'b1, 1.2, 27.0);
    $display("test_trip_v = %g", trip);
    inp = inn + trip - 0.02;
    #999;
    $display("out_below = %0d", out);
    inp = inn + trip + 0.02;
    #1000;
    $display("out_above = %0d", out);
    $finish;
  end

endmodule
