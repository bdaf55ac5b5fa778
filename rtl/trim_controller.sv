// ---------------------------------------------------------------------------
// trim_controller.sv    offset-trim search by successive approximation
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       en,
    input  logic       comp_out,
    input  logic [5:0] fuse,
    output logic [5:0] trim,
    output logic [5:0] code,
    output logic       done
);

  // Clock 1 is the first edge after which test_q1 and en_q1 are both high.
  // Trial bit 5 is set at clock 8 and DONE rises at clock 44 (8 + 6 * 6).
  // The wait counter acts on the edge after it reaches 0, so a load of N
  // gives N + 1 clocks.
  localparam logic [2:0] SettleLoad = 3'd4;  // clock 3 to clock 8
  localparam logic [2:0] TrialLoad  = 3'd5;  // 6 clocks per bit

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd1,
    TRIAL  = 2'd2,
    HOLD   = 2'd3
  } state_t;

  state_t     state;
  logic [2:0] count;
  logic [5:0] trial;       // one-hot
  logic       test_q1, test_q2;
  logic       en_q1, en_q2;
  logic       comp_q1, comp_q2;
  logic [5:0] search;

  logic       active;
  logic       idle;
  logic       start;
  logic       set_first;
  logic       decide;
  logic [5:0] decided;

  // Control decode
  // The core holds OUT low while EN is low, which would keep every trial
  // bit, so a search runs only while both TEST and EN are high and starts
  // again from its first bit when either returns.
  assign active    = test_q2 && en_q2;
  assign idle      = (state == IDLE);
  assign start     = idle && active;
  assign set_first = (state == SETTLE) && active && (count == 3'd0);
  assign decide    = (state == TRIAL) && active && (count == 3'd0);

  // A trial bit is kept while the comparator output is low. comp_q2 holds
  // the output sampled 2 edges before, 4 clocks (2 us) after the bit was set.
  assign decided   = comp_q2 ? (search & ~trial) : search;

  // Synchronisers and sequencer
  // TEST and EN are seen 2 edges late, so a search goes on to DONE unless
  // one of them is already low at clock 42.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_q1 <= 1'b0;
      test_q2 <= 1'b0;
      en_q1   <= 1'b0;
      en_q2   <= 1'b0;
      comp_q1 <= 1'b0;
      comp_q2 <= 1'b0;
      state   <= IDLE;
      count   <= 3'd0;
      trial   <= 6'd0;
    end else begin
      test_q1 <= test;
      test_q2 <= test_q1;
      en_q1   <= en;
      en_q2   <= en_q1;
      comp_q1 <= comp_out;
      comp_q2 <= comp_q1;
      if (!active) begin
        state <= IDLE;
        count <= 3'd0;
        trial <= 6'd0;
      end else begin
        case (state)
          IDLE: begin
            state <= SETTLE;
            count <= SettleLoad;
          end
          SETTLE: begin
            if (count == 3'd0) begin
              state <= TRIAL;
              count <= TrialLoad;
              trial <= 6'b10_0000;
            end else begin
              count <= count - 3'd1;
            end
          end
          TRIAL: begin
            if (count == 3'd0) begin
              if (trial[0]) begin
                state <= HOLD;
              end
              count <= TrialLoad;
              trial <= trial >> 1;
            end else begin
              count <= count - 3'd1;
            end
          end
          HOLD: begin
            state <= HOLD;
          end
          default: begin
            state <= IDLE;
          end
        endcase
      end
    end
  end

  // Search register, code and done
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search <= 6'd0;
      code   <= 6'd0;
      done   <= 1'b0;
    end else if (idle) begin
      search <= 6'd0;
      if (start) begin
        done <= 1'b0;
      end
    end else if (set_first) begin
      search <= 6'b10_0000;
    end else if (decide) begin
      search <= decided | (trial >> 1);
      if (trial[0]) begin
        code <= decided;
        done <= 1'b1;
      end
    end
  end

  // TRIM follows TEST at once, without the clock.
  assign trim = test ? search : fuse;

endmodule
