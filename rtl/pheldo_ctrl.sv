`timescale 1ns / 1ns

module pheldo_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       pd,
  input  logic       skip,
  input  logic       cmp,
  input  logic       vin_ok,
  input  logic       dvdd_lost,
  output logic       bias_en,
  output logic       hold,
  output logic       strobe,
  output logic       equalize,
  output logic [5:0] code,
  output logic       done
);

  localparam logic [5:0] MID_SCALE = 6'b100000;
  localparam logic [2:0] LAST_SETTLE = 3'd5;
  localparam logic [1:0] LAST_RELEASE = 2'd2;

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    SETTLE,
    TRIAL,
    DECIDE,
    DONE,
    SLEEP,
    WAKE
  } state_t;

  state_t     state, state_next;
  logic [2:0] settle_count, settle_count_next;
  logic [1:0] release_count, release_count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] code_next;
  logic [5:0] check_word, check_word_next;
  logic       trim_valid, trim_valid_next;
  logic [1:0] en_sync, pd_sync, vin_ok_sync, dvdd_lost_sync;
  logic       enabled, sleep, supply_ok, dvdd_fault;
  logic       trial_q, decide_q;
  logic       equalize_pos_q, equalize_neg_q, equalize_abort_q;
  logic       strobe_neg_q;

  // input synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync        <= 2'b00;
      pd_sync        <= 2'b00;
      vin_ok_sync    <= 2'b00;
      dvdd_lost_sync <= 2'b00;
    end else begin
      en_sync        <= {en_sync[0], en};
      pd_sync        <= {pd_sync[0], pd};
      vin_ok_sync    <= {vin_ok_sync[0], vin_ok};
      dvdd_lost_sync <= {dvdd_lost_sync[0], dvdd_lost};
    end
  end

  assign enabled    = en_sync[1];
  assign sleep      = pd_sync[1];
  assign supply_ok  = vin_ok_sync[1];
  assign dvdd_fault = dvdd_lost_sync[1];

  // sequence
  always_comb begin
    state_next         = state;
    settle_count_next  = settle_count;
    release_count_next = release_count;
    bit_index_next     = bit_index;
    code_next          = code;
    trim_valid_next    = trim_valid;
    check_word_next    = check_word;

    if (!enabled) begin
      state_next      = IDLE;
      code_next       = MID_SCALE;
      trim_valid_next = 1'b0;
    end else if (sleep) begin
      // a search under way has no valid trim, so it is dropped at mid-scale
      state_next = SLEEP;
      if (dvdd_fault || !trim_valid) begin
        code_next       = MID_SCALE;
        trim_valid_next = 1'b0;
      end
    end else if (dvdd_fault) begin
      state_next      = WAIT;
      code_next       = MID_SCALE;
      trim_valid_next = 1'b0;
    end else if (state == SLEEP) begin
      // an upset bit in the code or in its check word during sleep costs the trim
      if (trim_valid && code == ~check_word) begin
        state_next        = WAKE;
        settle_count_next = 3'd0;
      end else begin
        state_next      = WAIT;
        code_next       = MID_SCALE;
        trim_valid_next = 1'b0;
      end
    end else if (state == WAKE) begin
      // the supply monitor restarts with the bias, so a low supply_ok here
      // only delays the wake and never costs the trim
      if (settle_count != LAST_SETTLE) begin
        settle_count_next = settle_count + 3'd1;
      end else if (supply_ok) begin
        state_next = DONE;
      end
    end else if (!supply_ok) begin
      state_next      = WAIT;
      code_next       = MID_SCALE;
      trim_valid_next = 1'b0;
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
            state_next      = DONE;
            trim_valid_next = 1'b1;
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
            state_next      = DONE;
            trim_valid_next = 1'b1;
          end else begin
            state_next               = TRIAL;
            bit_index_next           = bit_index - 3'd1;
            code_next[bit_index - 1] = 1'b1;
          end
        end
        DONE: begin
        end
        default: begin
          state_next      = IDLE;
          code_next       = MID_SCALE;
          trim_valid_next = 1'b0;
        end
      endcase
    end

    // check word
    if (trim_valid_next && !trim_valid) check_word_next = ~code_next;

    // release count
    // done follows the fall of hold by LAST_RELEASE edges, as the output needs
    // about 0.6 us after the release to come within 1% of its final value
    if (state != DONE || state_next != DONE) begin
      release_count_next = 2'd0;
    end else if (release_count != LAST_RELEASE) begin
      release_count_next = release_count + 2'd1;
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      settle_count     <= 3'd0;
      release_count    <= 2'd0;
      bit_index        <= 3'd5;
      code             <= MID_SCALE;
      trim_valid       <= 1'b0;
      check_word       <= 6'd0;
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
      release_count    <= release_count_next;
      bit_index        <= bit_index_next;
      code             <= code_next;
      trim_valid       <= trim_valid_next;
      check_word       <= check_word_next;
      bias_en          <= state_next != IDLE && state_next != SLEEP;
      hold             <= state_next != DONE;
      done             <= state_next == DONE && release_count_next == LAST_RELEASE;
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
