`timescale 1ns / 1ps

module pheldo_ctrl_tb;

  localparam time PERIOD = 500;
  localparam time HALF = PERIOD / 2;
  localparam logic [5:0] MID_SCALE = 6'd32;
  localparam int SETTLE_CYCLES = 6;
  localparam int SEARCH_CYCLES = 12;
  localparam int EDGES_TO_DONE = 2 + 1 + SETTLE_CYCLES + SEARCH_CYCLES;
  localparam int EDGES_TO_SKIP_DONE = 2 + 1 + SETTLE_CYCLES;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       skip = 1'b0;
  logic       cmp = 1'b0;
  logic       vin_ok = 1'b0;
  wire        bias_en, hold, strobe, equalize, done;
  wire  [5:0] code;

  int         failures = 0;
  int         unknown_outputs = 0;
  int         threshold = 0;
  int         strobe_pulses = 0;
  integer     seed = 1;
  time        reset_changed = 0;

  always #(HALF) clk = !clk;

  pheldo_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .skip     (skip),
    .cmp      (cmp),
    .vin_ok   (vin_ok),
    .bias_en  (bias_en),
    .hold     (hold),
    .strobe   (strobe),
    .equalize (equalize),
    .code     (code),
    .done     (done)
  );

  task automatic fail(input string what);
    failures++;
    if (failures <= 25) $display("FAIL at %t: %s", $time, what);
  endtask

  // comparator stand-in
  // the decision is valid from shortly after the strobe rises until shortly
  // after it falls and random otherwise, so a sample at the wrong time reads noise
  always @(posedge strobe) begin
    strobe_pulses++;
    #30 cmp = (int'(code) <= threshold);
  end

  always @(negedge strobe) begin
    #40 cmp = $random(seed);
  end

  // reference model
  typedef enum {MODEL_IDLE, MODEL_HOLD, MODEL_CAL} model_mode_t;

  model_mode_t model_mode = MODEL_IDLE;
  logic [1:0]  en_seen = 2'b00;
  logic [1:0]  vin_ok_seen = 2'b00;
  int          cycle = 0;
  logic [5:0]  result = 6'd0;
  logic        skip_taken = 1'b0;

  function automatic bit in_search(input int n);
    return !skip_taken && n >= SETTLE_CYCLES && n < SETTLE_CYCLES + SEARCH_CYCLES;
  endfunction

  function automatic int trial_bit(input int n);
    return 5 - (n - SETTLE_CYCLES) / 2;
  endfunction

  function automatic bit deciding(input int n);
    return ((n - SETTLE_CYCLES) % 2) == 1;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_mode  = MODEL_IDLE;
      en_seen     = 2'b00;
      vin_ok_seen = 2'b00;
      cycle       = 0;
    end else begin
      if (!en_seen[1]) begin
        model_mode = MODEL_IDLE;
      end else if (!vin_ok_seen[1]) begin
        model_mode = MODEL_HOLD;
      end else if (model_mode != MODEL_CAL) begin
        model_mode = MODEL_CAL;
        cycle      = 0;
        result     = 6'd0;
        skip_taken = 1'b0;
      end else begin
        if (in_search(cycle) && deciding(cycle)) result[trial_bit(cycle)] = cmp;
        if (cycle < 100) cycle++;
        if (cycle == SETTLE_CYCLES) skip_taken = skip;
      end
      en_seen     = {en_seen[0], en};
      vin_ok_seen = {vin_ok_seen[0], vin_ok};
    end
  end

  // {bias_en, hold, strobe, equalize, code, done}
  function automatic logic [10:0] expected(input bit high_half);
    logic [5:0] trial_code;
    int         bit_index;
    case (model_mode)
      MODEL_IDLE: return {1'b0, 1'b1, 1'b0, 1'b1, MID_SCALE, 1'b0};
      MODEL_HOLD: return {1'b1, 1'b1, 1'b0, 1'b1, MID_SCALE, 1'b0};
      default: begin
        if (cycle < SETTLE_CYCLES) return {1'b1, 1'b1, 1'b0, 1'b1, MID_SCALE, 1'b0};
        if (skip_taken) return {1'b1, 1'b0, 1'b0, 1'b0, MID_SCALE, 1'b1};
        if (!in_search(cycle)) return {1'b1, 1'b0, 1'b0, 1'b0, result, 1'b1};
        bit_index  = trial_bit(cycle);
        trial_code = result;
        for (int i = 0; i <= bit_index; i++) trial_code[i] = 1'b0;
        trial_code[bit_index] = 1'b1;
        if (deciding(cycle)) return {1'b1, 1'b1, !high_half, 1'b0, trial_code, 1'b0};
        return {1'b1, 1'b1, 1'b0, high_half, trial_code, 1'b0};
      end
    endcase
  endfunction

  // output checks in each half cycle
  task automatic compare(input bit high_half);
    logic [10:0] seen, want;
    seen = {bias_en, hold, strobe, equalize, code, done};
    want = expected(high_half);
    if (^seen === 1'bx) unknown_outputs++;
    if (seen !== want)
      fail($sformatf("outputs %b, model %b (%s half)", seen, want, high_half ? "high" : "low"));
  endtask

  always @(posedge clk) begin
    #(HALF / 2) compare(1'b1);
  end

  // unknowns between samples, from the first reset on
  bit watch_unknowns = 1'b0;

  initial begin
    @(negedge rst_n);
    #1 watch_unknowns = 1'b1;
  end

  always @(bias_en, hold, strobe, equalize, code, done) begin
    if (watch_unknowns && ^{bias_en, hold, strobe, equalize, code, done} === 1'bx) begin
      unknown_outputs++;
      fail("output unknown");
    end
  end

  always @(negedge clk) begin
    #(HALF / 2) compare(1'b0);
  end

  // strobe and equalize move only on clock edges, once each
  time strobe_moved = -1;
  time equalize_moved = -1;
  time strobe_rose = 0;

  always @(rst_n) reset_changed = $time;

  always @(strobe) begin
    if (rst_n === 1'b1 && $time != reset_changed) begin
      if ($time % HALF != 0) fail("strobe moved between clock edges");
      if ($time == strobe_moved) fail("strobe glitched");
      if (strobe === 1'b1 && clk !== 1'b0) fail("strobe rose outside a falling clock edge");
      if (strobe === 1'b0 && clk !== 1'b1) fail("strobe fell outside a rising clock edge");
      if (strobe === 1'b1) strobe_rose = $time;
      if (strobe === 1'b0 && $time - strobe_rose != HALF) fail("strobe pulse is not half a period");
    end
    strobe_moved = $time;
  end

  always @(equalize) begin
    if (rst_n === 1'b1 && $time != reset_changed) begin
      if ($time % HALF != 0) fail("equalize moved between clock edges");
      if ($time == equalize_moved) fail("equalize glitched");
      if (equalize === 1'b1 && clk !== 1'b1) fail("equalize rose outside a rising clock edge");
    end
    equalize_moved = $time;
  end

  // stimulus helpers
  task automatic settle_point;
    @(negedge clk);
    #(HALF / 5);
  endtask

  task automatic idle_for(input int cycles);
    settle_point;
    en = 1'b0;
    repeat (cycles) @(posedge clk);
    settle_point;
  endtask

  task automatic run_until_done(output int edges);
    edges = 0;
    while (edges < 4 * EDGES_TO_DONE) begin
      @(posedge clk);
      edges++;
      #1;
      if (done === 1'b1) break;
    end
  endtask

  function automatic int clamp_code(input int value);
    if (value < 0) return 0;
    if (value > 63) return 63;
    return value;
  endfunction

  task automatic expect_done(input string name, input int edges, input int want_edges,
                             input int want_code, input int want_strobes);
    if (done !== 1'b1) begin
      fail($sformatf("%s: done never asserted", name));
      return;
    end
    if (edges != want_edges)
      fail($sformatf("%s: done after %0d rising edges, expected %0d", name, edges, want_edges));
    if (code !== want_code)
      fail($sformatf("%s: code %0d, expected %0d", name, code, want_code));
    if (strobe_pulses != want_strobes)
      fail($sformatf("%s: %0d strobe pulses, expected %0d", name, strobe_pulses, want_strobes));
  endtask

  task automatic calibrate(input int new_threshold);
    int edges;
    idle_for(4);
    threshold     = new_threshold;
    strobe_pulses = 0;
    en            = 1'b1;
    run_until_done(edges);
    expect_done($sformatf("threshold %0d", new_threshold), edges, EDGES_TO_DONE,
                clamp_code(new_threshold), 6);
    repeat (5) @(posedge clk);
    if (done !== 1'b1 || code !== clamp_code(new_threshold))
      fail($sformatf("threshold %0d: result not held", new_threshold));
  endtask

  task automatic drop_supply(input int after_edges, input int low_cycles, input int new_threshold);
    int edges;
    idle_for(4);
    threshold = new_threshold;
    en        = 1'b1;
    repeat (after_edges) @(posedge clk);
    settle_point;
    vin_ok = 1'b0;
    repeat (low_cycles) @(posedge clk);
    #1;
    if (low_cycles >= 3 &&
        (hold !== 1'b1 || bias_en !== 1'b1 || done !== 1'b0 || code !== MID_SCALE))
      fail($sformatf("supply drop after %0d edges: not holding", after_edges));
    settle_point;
    strobe_pulses = 0;
    vin_ok        = 1'b1;
    run_until_done(edges);
    expect_done($sformatf("supply back after %0d edges", after_edges), edges, EDGES_TO_DONE,
                clamp_code(new_threshold), 6);
  endtask

  task automatic drop_enable(input int after_edges);
    idle_for(4);
    threshold = 20;
    en        = 1'b1;
    repeat (after_edges) @(posedge clk);
    settle_point;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    if (bias_en !== 1'b0 || hold !== 1'b1 || done !== 1'b0 || code !== MID_SCALE)
      fail($sformatf("enable drop after %0d edges: not idle", after_edges));
  endtask

  // tests
  int thresholds[15] = '{-5, 0, 1, 2, 15, 16, 30, 31, 32, 33, 47, 62, 63, 64, 100};

  initial begin
    int edges;

    $timeformat(-9, 0, " ns", 0);

    // reset with enable and supply high from time zero
    en        = 1'b1;
    vin_ok    = 1'b1;
    threshold = 45;
    #1 rst_n = 1'b0;
    #1336 rst_n = 1'b1;
    run_until_done(edges);
    if (done !== 1'b1 || code !== 6'd45) fail("reset with enable high: no calibration");

    // threshold sweep
    foreach (thresholds[i]) calibrate(thresholds[i]);
    repeat (12) calibrate($unsigned($random(seed)) % 64);

    // skip
    idle_for(4);
    skip          = 1'b1;
    threshold     = 10;
    strobe_pulses = 0;
    en            = 1'b1;
    run_until_done(edges);
    expect_done("skip", edges, EDGES_TO_SKIP_DONE, MID_SCALE, 0);
    skip = 1'b0;

    // supply drops in every settle and search cycle and while done
    for (int k = 1; k <= EDGES_TO_DONE + 4; k++) drop_supply(k, 3, (7 * k + 5) % 64);
    drop_supply(12, 20, 63);
    drop_supply(15, 1, 0);

    // supply low from the start holds with the bias on
    idle_for(4);
    vin_ok = 1'b0;
    en     = 1'b1;
    strobe_pulses = 0;
    repeat (40) @(posedge clk);
    #1;
    if (bias_en !== 1'b1 || hold !== 1'b1 || done !== 1'b0 || strobe_pulses != 0)
      fail("supply low: not holding");
    settle_point;
    vin_ok    = 1'b1;
    threshold = 9;
    run_until_done(edges);
    expect_done("supply late", edges, EDGES_TO_DONE, 9, 6);

    // enable drops in every phase
    for (int k = 1; k <= EDGES_TO_DONE + 4; k++) drop_enable(k);

    // reset in the middle of a search, released between clock edges
    idle_for(4);
    threshold = 50;
    en        = 1'b1;
    repeat (13) @(posedge clk);
    #77 rst_n = 1'b0;
    #1;
    if (bias_en !== 1'b0 || hold !== 1'b1 || equalize !== 1'b1 || strobe !== 1'b0 ||
        done !== 1'b0 || code !== MID_SCALE)
      fail("reset mid-search: outputs not idle");
    #900 rst_n = 1'b1;
    run_until_done(edges);
    if (done !== 1'b1 || code !== 6'd50) fail("reset mid-search: no recalibration");

    idle_for(4);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("pheldo_ctrl_tb complete");
    $finish;
  end

endmodule
