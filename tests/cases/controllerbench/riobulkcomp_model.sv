// ---------------------------------------------------------------------------
// riobulkcomp_model.sv    stand-in comparator model for bench development
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module riobulkcomp_model #(parameter string PARAMS = "") (
    input  real        inp,
    input  real        inn,
    input  real        ref_v,
    input  real        vdd,
    input  real        temp,
    input  logic       test,
    input  logic [5:0] trim,
    output logic       out
);

  localparam real LsbMv = 2.1;

  real offset_mv;
  real trip_mv;
  real overdrive_mv;
  real delay_ns;
  logic decision;

  initial begin
    offset_mv = 0.0;
    if (PARAMS != "" && $sscanf(PARAMS, "offset_mv=%f", offset_mv) != 1) begin
      $fatal(1, "riobulkcomp_model: cannot read PARAMS '%s'", PARAMS);
    end
    out = 1'b0;
  end

  // Delay grows as the overdrive falls, 20 ns at large overdrive. A newer
  // decision cancels a pending one.
  int generation = 0;

  always @* begin
    trip_mv      = offset_mv + (31.5 - trim) * LsbMv;
    overdrive_mv = (test ? 0.0 : 1000.0 * (inp - inn)) - trip_mv;
    decision     = overdrive_mv > 0.0;
    delay_ns     = 20.0 + 200.0 / (overdrive_mv > 0.0 ? overdrive_mv : -overdrive_mv);
    if (delay_ns > 1.0e4) delay_ns = 1.0e4;
  end

  always @(decision or delay_ns) begin
    generation++;
    fork
      settle(generation, decision, delay_ns);
    join_none
  end

  task automatic settle(input int mine, input logic value, input real delay);
    #(delay);
    if (mine == generation) out = value;
  endtask

endmodule
