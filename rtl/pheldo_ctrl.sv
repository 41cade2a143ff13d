`timescale 1ns / 1ps

module pheldo_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       skip,
  input  logic       cmp,
  input  logic       vin_ok,
  output logic       bias_en,
  output logic       hold,
  output logic       strobe,
  output logic       equalize,
  output logic [5:0] code,
  output logic       done
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam logic [2:0] LAST_SETTLE = 3'd5;

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    SETTLE,
    TRIAL,
    DECIDE,
    DONE
  } state_t;

  state_t     state, state_next;
  logic [2:0] settle_count, settle_count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] code_next;
  logic [1:0] en_sync, vin_ok_sync;
  logic       enabled, supply_ok;
  logic       trial_q, decide_q;
  logic       equalize_pos_q, equalize_neg_q, equalize_abort_q;
  logic       strobe_neg_q;

  // input synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync     <= 2'b00;
      vin_ok_sync <= 2'b00;
    end else begin
      en_sync     <= {en_sync[0], en};
      vin_ok_sync <= {vin_ok_sync[0], vin_ok};
    end
  end

  assign enabled   = en_sync[1];
  assign supply_ok = vin_ok_sync[1];

  // sequence
  always_comb begin
    state_next        = state;
    settle_count_next = settle_count;
    bit_index_next    = bit_index;
    code_next         = code;

    if (!enabled) begin
      state_next = IDLE;
      code_next  = MID_SCALE;
    end else if (!supply_ok) begin
      state_next = WAIT;
      code_next  = MID_SCALE;
    end else begin
      case (state)
        IDLE, WAIT: begin
          state_next        = SETTLE;
          settle_count_next = 3'd0;
          code_next         = MID_SCALE;
        end
        SETTLE: begin
          if (settle_count != LAST_SETTLE) begin
            settle_count_next = settle_count + 3'd1;
          end else if (skip) begin
            state_next = DONE;
          end else begin
            state_next     = TRIAL;
            bit_index_next = 3'd5;
            code_next      = MID_SCALE;
          end
        end
        TRIAL: begin
          state_next = DECIDE;
        end
        DECIDE: begin
          code_next[bit_index] = cmp;
          if (bit_index == 3'd0) begin
            state_next = DONE;
          end else begin
            state_next               = TRIAL;
            bit_index_next           = bit_index - 3'd1;
            code_next[bit_index - 1] = 1'b1;
          end
        end
        DONE: begin
        end
        default: begin
          state_next = IDLE;
          code_next  = MID_SCALE;
        end
      endcase
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      settle_count     <= 3'd0;
      bit_index        <= 3'd5;
      code             <= MID_SCALE;
      bias_en          <= 1'b0;
      hold             <= 1'b1;
      done             <= 1'b0;
      trial_q          <= 1'b0;
      decide_q         <= 1'b0;
      equalize_pos_q   <= 1'b1;
      equalize_abort_q <= 1'b0;
    end else begin
      state            <= state_next;
      settle_count     <= settle_count_next;
      bit_index        <= bit_index_next;
      code             <= code_next;
      bias_en          <= state_next != IDLE;
      hold             <= state_next != DONE;
      done             <= state_next == DONE;
      trial_q          <= state_next == TRIAL;
      decide_q         <= state_next == DECIDE;
      equalize_pos_q   <= state_next != DECIDE && state_next != DONE;
      equalize_abort_q <= state == TRIAL && state_next != DECIDE;
    end
  end

  // falling-edge halves
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      equalize_neg_q <= 1'b1;
      strobe_neg_q   <= 1'b0;
    end else begin
      equalize_neg_q <= !trial_q;
      strobe_neg_q   <= decide_q;
    end
  end

  // each pulse is a gate of flop outputs whose inputs never switch in opposite
  // directions at one clock edge, so neither can glitch. equalize_abort_q covers
  // the first half cycle after a trial is abandoned.
  assign equalize = (equalize_pos_q & equalize_neg_q) | equalize_abort_q;
  assign strobe   = decide_q & strobe_neg_q;

endmodule
