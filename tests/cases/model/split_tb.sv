// ---------------------------------------------------------------------------
// split_tb.sv    offset shares of the model over the grid
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module split_tb;

  real        inp = 0.55, inn = 0.55, ref_v = 0.55, vdd = 1.2, temp = 27.0;
  logic       test = 1'b0;
  logic [5:0] trim = 6'd32;
  logic [1:0] hyst = 2'b00;
  logic       en   = 1'b1;
  logic       out;
  real        pair, load, total;
  int         code;

  riobulkcomp_model model (.*);

  initial begin
    if (!$value$plusargs("pair=%f", pair)) pair = 0.0;
    if (!$value$plusargs("load=%f", load)) load = 0.0;
    if (!$value$plusargs("total=%f", total)) total = 0.0;
    if (!$value$plusargs("code=%d", code)) code = 32;
    #1;
    model.offset_pair_v = pair;
    model.offset_load_v = load;
    model.offset_v      = total;
    $display("pair_sigma_v = %.6e", model.pair_sigma_v());
    $display("load_sigma_v = %.6e", model.load_sigma_v());
    $display("trip_1v2_27c_v = %.6e", model.trip_v(code[5:0], 1'b0, 1.2, 27.0));
    $display("trip_1v2_105c_v = %.6e", model.trip_v(code[5:0], 1'b0, 1.2, 105.0));
    $display("trip_1v0_105c_v = %.6e", model.trip_v(code[5:0], 1'b0, 1.0, 105.0));
    $display("trip_1v2_m40c_v = %.6e", model.trip_v(code[5:0], 1'b0, 1.2, -40.0));
    $display("trip_1v2_66c_v = %.6e", model.trip_v(code[5:0], 1'b0, 1.2, 66.0));
    $finish;
  end

endmodule
