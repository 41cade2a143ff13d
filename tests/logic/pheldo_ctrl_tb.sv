`timescale 1ns / 1ps

module pheldo_ctrl_tb;

  localparam time PERIOD = 500;
  localparam time HALF = PERIOD / 2;
  localparam logic [5:0] MID_SCALE = 6'd32;
  localparam int SETTLE_CYCLES = 6;
  localparam int SEARCH_CYCLES = 12;
  localparam int RELEASE_EDGES = 2;
  localparam int EDGES_TO_RELEASE = 2 + 1 + SETTLE_CYCLES + SEARCH_CYCLES;
  localparam int EDGES_TO_DONE = EDGES_TO_RELEASE + RELEASE_EDGES;
  localparam int EDGES_TO_SKIP_DONE = 2 + 1 + SETTLE_CYCLES + RELEASE_EDGES;
  localparam int EDGES_TO_WAKE = 2 + 1 + SETTLE_CYCLES + RELEASE_EDGES;
  localparam int EDGES_TO_WAKE_SEARCH = 2 + 2 + SETTLE_CYCLES + SEARCH_CYCLES + RELEASE_EDGES;
  localparam int EDGES_TO_LATE_WAKE = 2 + 1 + RELEASE_EDGES;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       pd = 1'b0;
  logic       skip = 1'b0;
  logic       cmp = 1'b0;
  logic       vin_ok = 1'b0;
  logic       dvdd_lost = 1'b0;
  wire        bias_en, hold, strobe, equalize, done;
  wire  [5:0] code;

  int         failures = 0;
  int         unknown_outputs = 0;
  int         threshold = 0;
  int         strobe_pulses = 0;
  int         code_moves = 0;
  int         done_falls = 0;
  logic [5:0] corrupt;
  integer     seed = 1;
  time        reset_changed = 0;

  always #(HALF) clk = !clk;

  pheldo_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .pd        (pd),
    .skip      (skip),
    .cmp       (cmp),
    .vin_ok    (vin_ok),
    .dvdd_lost (dvdd_lost),
    .bias_en   (bias_en),
    .hold      (hold),
    .strobe    (strobe),
    .equalize  (equalize),
    .code      (code),
    .done      (done)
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

  always @(code) code_moves++;

  always @(negedge done) done_falls++;

  // reference model
  typedef enum {MODEL_IDLE, MODEL_HOLD, MODEL_CAL, MODEL_DONE, MODEL_SLEEP, MODEL_WAKE} model_mode_t;

  model_mode_t model_mode = MODEL_IDLE;
  logic [1:0]  en_seen = 2'b00;
  logic [1:0]  pd_seen = 2'b00;
  logic [1:0]  vin_ok_seen = 2'b00;
  logic [1:0]  dvdd_lost_seen = 2'b00;
  int          cycle = 0;
  int          wake_cycle = 0;
  int          release_cycle = 0;
  logic [5:0]  result = 6'd0;
  logic        skip_taken = 1'b0;
  logic        trim_valid = 1'b0;
  logic [5:0]  trim_code = MID_SCALE;
  logic [5:0]  trim_check = ~MID_SCALE;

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
      model_mode     = MODEL_IDLE;
      en_seen        = 2'b00;
      pd_seen        = 2'b00;
      vin_ok_seen    = 2'b00;
      dvdd_lost_seen = 2'b00;
      cycle          = 0;
      trim_valid     = 1'b0;
    end else begin
      if (!en_seen[1]) begin
        model_mode = MODEL_IDLE;
        trim_valid = 1'b0;
      end else if (pd_seen[1]) begin
        model_mode = MODEL_SLEEP;
        if (dvdd_lost_seen[1]) trim_valid = 1'b0;
      end else if (dvdd_lost_seen[1]) begin
        model_mode = MODEL_HOLD;
        trim_valid = 1'b0;
      end else if (model_mode == MODEL_SLEEP) begin
        if (trim_valid && trim_code == ~trim_check) begin
          model_mode = MODEL_WAKE;
          wake_cycle = 0;
        end else begin
          model_mode = MODEL_HOLD;
          trim_valid = 1'b0;
        end
      end else if (model_mode == MODEL_WAKE) begin
        if (wake_cycle < SETTLE_CYCLES - 1) wake_cycle++;
        else if (vin_ok_seen[1]) begin
          model_mode    = MODEL_DONE;
          release_cycle = 0;
        end
      end else if (!vin_ok_seen[1]) begin
        model_mode = MODEL_HOLD;
        trim_valid = 1'b0;
      end else if (model_mode == MODEL_IDLE || model_mode == MODEL_HOLD) begin
        model_mode = MODEL_CAL;
        cycle      = 0;
        result     = 6'd0;
        skip_taken = 1'b0;
      end else if (model_mode == MODEL_CAL) begin
        if (in_search(cycle) && deciding(cycle)) result[trial_bit(cycle)] = cmp;
        cycle++;
        if (cycle == SETTLE_CYCLES) skip_taken = skip;
        if (skip_taken || cycle == SETTLE_CYCLES + SEARCH_CYCLES) begin
          model_mode    = MODEL_DONE;
          release_cycle = 0;
          trim_valid    = 1'b1;
          trim_code     = skip_taken ? MID_SCALE : result;
          trim_check    = ~trim_code;
        end
      end else if (model_mode == MODEL_DONE) begin
        if (release_cycle < RELEASE_EDGES) release_cycle++;
      end
      en_seen        = {en_seen[0], en};
      pd_seen        = {pd_seen[0], pd};
      vin_ok_seen    = {vin_ok_seen[0], vin_ok};
      dvdd_lost_seen = {dvdd_lost_seen[0], dvdd_lost};
    end
  end

  // {bias_en, hold, strobe, equalize, code, done}
  function automatic logic [10:0] expected(input bit high_half);
    logic [5:0] trial_code;
    int         bit_index;
    case (model_mode)
      MODEL_IDLE: return {1'b0, 1'b1, 1'b0, 1'b1, MID_SCALE, 1'b0};
      MODEL_SLEEP: return {1'b0, 1'b1, 1'b0, 1'b1, trim_valid ? trim_code : MID_SCALE, 1'b0};
      MODEL_HOLD: return {1'b1, 1'b1, 1'b0, 1'b1, MID_SCALE, 1'b0};
      MODEL_WAKE: return {1'b1, 1'b1, 1'b0, 1'b1, trim_code, 1'b0};
      MODEL_DONE: return {1'b1, 1'b0, 1'b0, 1'b0, trim_code, release_cycle == RELEASE_EDGES};
      default: begin
        if (cycle < SETTLE_CYCLES) return {1'b1, 1'b1, 1'b0, 1'b1, MID_SCALE, 1'b0};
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

  // edges from the last fall of hold to done, or -1 if hold was high at done
  int release_lag = -1;

  task automatic run_until_done(output int edges);
    int released;
    edges    = 0;
    released = 0;
    while (edges < 4 * EDGES_TO_DONE) begin
      @(posedge clk);
      edges++;
      #1;
      if (hold !== 1'b0) released = 0;
      else if (released == 0) released = edges;
      if (done === 1'b1) break;
    end
    release_lag = released == 0 ? -1 : edges - released;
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
    if (release_lag != RELEASE_EDGES)
      fail($sformatf("%s: done %0d edges after hold fell, expected %0d", name, release_lag,
                     RELEASE_EDGES));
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

  task automatic expect_asleep(input string name, input logic [5:0] want_code);
    if (bias_en !== 1'b0 || hold !== 1'b1 || done !== 1'b0 || code !== want_code)
      fail($sformatf("%s: not asleep with code %0d", name, want_code));
  endtask

  task automatic expect_holding(input string name, input logic [5:0] want_code);
    if (bias_en !== 1'b1 || hold !== 1'b1 || done !== 1'b0 || code !== want_code)
      fail($sformatf("%s: not holding code %0d", name, want_code));
  endtask

  task automatic sleep_for(input string name, input int cycles, input logic [5:0] want_code);
    settle_point;
    pd = 1'b1;
    repeat (cycles) @(posedge clk);
    #1;
    if (cycles >= 3) expect_asleep(name, want_code);
    settle_point;
  endtask

  task automatic wake(input string name, input int want_edges, input int want_code,
                      input int want_strobes);
    int edges;
    strobe_pulses = 0;
    pd            = 1'b0;
    run_until_done(edges);
    expect_done(name, edges, want_edges, want_code, want_strobes);
  endtask

  // a trim kept through sleep leaves the code pins alone
  task automatic sleep_and_wake(input string name, input int sleep_cycles, input int new_threshold);
    logic [5:0] kept;
    kept       = code;
    code_moves = 0;
    sleep_for(name, sleep_cycles, kept);
    threshold = new_threshold;
    wake(name, EDGES_TO_WAKE, kept, 0);
    if (code_moves != 0) fail($sformatf("%s: code moved %0d times", name, code_moves));
  endtask

  task automatic sleep_in_sequence(input int after_edges);
    string name;
    bit    kept;
    int    first;
    name  = $sformatf("sleep after %0d edges", after_edges);
    first = (11 * after_edges + 3) % 64;

    // pd passes its synchroniser, so it keeps the trim from two edges before the release
    kept = after_edges + 2 >= EDGES_TO_RELEASE;

    idle_for(4);
    threshold = first;
    en        = 1'b1;
    repeat (after_edges) @(posedge clk);
    sleep_for(name, 6, kept ? first : MID_SCALE);
    threshold = (first + 29) % 64;
    if (kept) wake(name, EDGES_TO_WAKE, first, 0);
    else wake(name, EDGES_TO_WAKE_SEARCH, threshold, 6);
  endtask

  // hold falls alone, and done rises two edges later only if the sleep has not begun
  task automatic sleep_in_release(input int after_edges);
    string name;
    bit    done_pulse;
    int    first;
    name  = $sformatf("pd %0d edges after enable", after_edges);
    first = (13 * after_edges + 7) % 64;

    // the sleep begins three edges after pd rises, so a pd rising in the release
    // still lets done rise for one cycle
    done_pulse = after_edges + 3 > EDGES_TO_DONE;

    idle_for(4);
    threshold  = first;
    done_falls = 0;
    en         = 1'b1;
    for (int edges = 1; edges <= EDGES_TO_DONE + 3; edges++) begin
      @(posedge clk);
      #1;
      if (edges == EDGES_TO_RELEASE) begin
        code_moves = 0;
        if (hold !== 1'b0 || done !== 1'b0 || code !== first)
          fail($sformatf("%s: hold not released with done low and code %0d", name, first));
      end
      if (edges > EDGES_TO_RELEASE && edges < EDGES_TO_DONE && done !== 1'b0)
        fail($sformatf("%s: done early, %0d edges after enable", name, edges));
      if (edges > EDGES_TO_RELEASE && edges < after_edges + 3 && hold !== 1'b0)
        fail($sformatf("%s: hold rose %0d edges after enable", name, edges));
      if (edges == EDGES_TO_DONE && done !== done_pulse)
        fail($sformatf("%s: done %b at the end of the release", name, done));
      if (edges == after_edges) begin
        settle_point;
        pd = 1'b1;
      end
    end
    expect_asleep(name, first);
    if (done_falls != done_pulse) fail($sformatf("%s: done fell %0d times", name, done_falls));

    settle_point;
    threshold = (first + 29) % 64;
    wake(name, EDGES_TO_WAKE, first, 0);
    if (code_moves != 0) fail($sformatf("%s: code moved %0d times", name, code_moves));
  endtask

  task automatic supply_low_in_wake(input int after_edges, input int low_cycles);
    string name;
    int    edges;
    name = $sformatf("supply low %0d edges into the wake", after_edges);
    calibrate(36);
    sleep_for(name, 5, 36);
    strobe_pulses = 0;
    pd            = 1'b0;
    repeat (after_edges) @(posedge clk);
    settle_point;
    vin_ok = 1'b0;
    repeat (low_cycles) @(posedge clk);
    #1;
    if (low_cycles >= 2) expect_holding(name, 36);
    settle_point;
    threshold = 5;
    vin_ok    = 1'b1;
    run_until_done(edges);
    expect_done(name, edges, EDGES_TO_LATE_WAKE, 36, 0);
  endtask

  task automatic corrupt_in_sleep(input bit check_word, input int bit_index);
    string name;
    name = $sformatf("%s bit %0d upset in sleep", check_word ? "check word" : "code", bit_index);
    calibrate(44);
    sleep_for(name, 4, 44);

    // the register keeps the upset after the release, as nothing assigns it in sleep
    if (check_word) begin
      corrupt = dut.check_word ^ (6'd1 << bit_index);
      force dut.check_word = corrupt;
      trim_check[bit_index] = !trim_check[bit_index];
      #1 release dut.check_word;
    end else begin
      corrupt = dut.code ^ (6'd1 << bit_index);
      force dut.code = corrupt;
      trim_code[bit_index] = !trim_code[bit_index];
      #1 release dut.code;
    end
    repeat (4) @(posedge clk);
    #1;
    expect_asleep(name, check_word ? 6'd44 : 6'd44 ^ (6'd1 << bit_index));
    settle_point;
    threshold = 12;
    wake(name, EDGES_TO_WAKE_SEARCH, 12, 6);
  endtask

  task automatic search_after_dvdd_lost(input string name, input int new_threshold);
    int edges;
    settle_point;
    threshold     = new_threshold;
    strobe_pulses = 0;
    dvdd_lost     = 1'b0;
    run_until_done(edges);
    expect_done(name, edges, EDGES_TO_DONE, new_threshold, 6);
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
    if (done !== 1'b1 || code !== 6'd45 || release_lag != RELEASE_EDGES)
      fail("reset with enable high: no calibration");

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

    // supply drops in every settle and search cycle, in the release and while done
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
    if (done !== 1'b1 || code !== 6'd50 || release_lag != RELEASE_EDGES)
      fail("reset mid-search: no recalibration");

    // sleep after done, short and long
    calibrate(27);
    sleep_and_wake("sleep after done", 20, 3);
    sleep_and_wake("second sleep", 3, 60);
    calibrate(0);
    sleep_and_wake("sleep at code 0", 200, 63);
    calibrate(63);
    sleep_and_wake("sleep at code 63", 7, 0);

    // sleep in every settle and search cycle, in the release and once done
    for (int k = 1; k <= EDGES_TO_DONE + 2; k++) sleep_in_sequence(k);

    // pd reaching the sequence in the release, and pd rising in it
    for (int k = EDGES_TO_RELEASE - 2; k < EDGES_TO_DONE; k++) sleep_in_release(k);

    // enable drops in sleep
    calibrate(52);
    sleep_for("enable drop in sleep", 5, 52);
    en = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (bias_en !== 1'b0 || hold !== 1'b1 || done !== 1'b0 || code !== MID_SCALE)
      fail("enable drop in sleep: not idle");
    settle_point;
    en = 1'b1;
    repeat (6) @(posedge clk);
    #1;
    expect_asleep("enable back in sleep", MID_SCALE);
    settle_point;
    threshold = 8;
    wake("enable back in sleep", EDGES_TO_WAKE_SEARCH, 8, 6);

    // pulses on pd shorter than a period
    calibrate(40);
    done_falls = 0;
    code_moves = 0;
    @(posedge clk);
    #20 pd = 1'b1;
    #(PERIOD - 40) pd = 1'b0;
    repeat (20) @(posedge clk);
    #1;
    if (done !== 1'b1 || code !== 6'd40 || done_falls != 0 || code_moves != 0)
      fail("pd pulse between rising edges: not ignored");

    threshold = 2;
    done_falls = 0;
    code_moves = 0;
    strobe_pulses = 0;
    @(negedge clk);
    #100 pd = 1'b1;
    @(posedge clk);
    #100 pd = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    if (done !== 1'b0) fail("pd pulse over one rising edge: still done");
    run_until_done(edges);
    expect_done("pd pulse over one rising edge", edges + 2, EDGES_TO_WAKE, 40, 0);
    if (done_falls != 1 || code_moves != 0) fail("pd pulse over one rising edge: no short sleep");

    // supply monitor starts low at the wake
    calibrate(17);
    sleep_for("supply late at the wake", 6, 17);
    vin_ok = 1'b0;
    repeat (10) @(posedge clk);
    settle_point;
    strobe_pulses = 0;
    pd            = 1'b0;
    repeat (80) @(posedge clk);
    #1;
    expect_holding("supply late at the wake", 17);
    if (strobe_pulses != 0) fail("supply late at the wake: strobe pulsed");
    settle_point;
    threshold = 50;
    vin_ok    = 1'b1;
    run_until_done(edges);
    expect_done("supply late at the wake", edges, EDGES_TO_LATE_WAKE, 17, 0);

    // supply drops during the wake's settle count
    for (int k = 1; k <= 6; k++) supply_low_in_wake(k, 10);

    calibrate(21);
    sleep_for("supply dip in the wake", 5, 21);
    strobe_pulses = 0;
    pd            = 1'b0;
    repeat (2) @(posedge clk);
    settle_point;
    vin_ok = 1'b0;
    repeat (2) @(posedge clk);
    settle_point;
    vin_ok = 1'b1;
    run_until_done(edges);
    expect_done("supply dip in the wake", edges + 4, EDGES_TO_WAKE, 21, 0);

    // skip keeps mid-scale as its trim
    idle_for(4);
    skip          = 1'b1;
    strobe_pulses = 0;
    en            = 1'b1;
    run_until_done(edges);
    expect_done("skip before sleep", edges, EDGES_TO_SKIP_DONE, MID_SCALE, 0);
    skip = 1'b0;
    sleep_and_wake("skip before sleep", 8, 11);

    idle_for(4);
    skip = 1'b1;
    en   = 1'b1;
    repeat (4) @(posedge clk);
    sleep_for("sleep in a skip's settle", 5, MID_SCALE);
    wake("sleep in a skip's settle", EDGES_TO_WAKE_SEARCH - SEARCH_CYCLES, MID_SCALE, 0);
    skip = 1'b0;

    // reset in sleep, with pd high through it
    calibrate(58);
    sleep_for("reset in sleep", 4, 58);
    #77 rst_n = 1'b0;
    #1;
    expect_asleep("reset in sleep", MID_SCALE);
    #900 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1;
    expect_asleep("reset in sleep", MID_SCALE);
    settle_point;
    threshold = 23;
    wake("reset in sleep", EDGES_TO_WAKE_SEARCH, 23, 6);

    // pd and enable together
    idle_for(4);
    en = 1'b1;
    pd = 1'b1;
    repeat (8) @(posedge clk);
    #1;
    expect_asleep("enable with pd", MID_SCALE);
    settle_point;
    threshold = 34;
    wake("enable with pd", EDGES_TO_WAKE_SEARCH, 34, 6);

    sleep_for("enable and pd fall together", 4, 34);
    en = 1'b0;
    pd = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (bias_en !== 1'b0 || done !== 1'b0 || code !== MID_SCALE)
      fail("enable and pd fall together: not idle");
    settle_point;
    threshold     = 48;
    strobe_pulses = 0;
    en            = 1'b1;
    run_until_done(edges);
    expect_done("enable and pd fall together", edges, EDGES_TO_DONE, 48, 6);

    settle_point;
    en = 1'b0;
    pd = 1'b1;
    repeat (4) @(posedge clk);
    settle_point;
    en = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    expect_asleep("enable falls as pd rises", MID_SCALE);
    settle_point;
    threshold = 29;
    wake("enable falls as pd rises", EDGES_TO_WAKE_SEARCH, 29, 6);

    sleep_for("enable rises as pd falls", 4, 29);
    en = 1'b0;
    repeat (4) @(posedge clk);
    settle_point;
    threshold     = 6;
    strobe_pulses = 0;
    en            = 1'b1;
    pd            = 1'b0;
    run_until_done(edges);
    expect_done("enable rises as pd falls", edges, EDGES_TO_DONE, 6, 6);

    // upsets of the kept code and of its check word
    for (int b = 0; b < 6; b++) corrupt_in_sleep(1'b0, b);
    for (int b = 0; b < 6; b++) corrupt_in_sleep(1'b1, b);

    // dvdd loss while regulating
    calibrate(38);
    settle_point;
    dvdd_lost = 1'b1;
    repeat (6) @(posedge clk);
    #1;
    expect_holding("dvdd lost while done", MID_SCALE);
    search_after_dvdd_lost("dvdd lost while done", 13);

    // dvdd loss in sleep, cleared before the wake
    sleep_for("dvdd lost in sleep", 4, 13);
    dvdd_lost = 1'b1;
    repeat (3) @(posedge clk);
    settle_point;
    dvdd_lost = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    expect_asleep("dvdd lost in sleep", MID_SCALE);
    settle_point;
    threshold = 55;
    wake("dvdd lost in sleep", EDGES_TO_WAKE_SEARCH, 55, 6);

    // dvdd loss in sleep, still flagged at the wake
    sleep_for("dvdd lost over the wake", 4, 55);
    dvdd_lost = 1'b1;
    repeat (3) @(posedge clk);
    settle_point;
    pd = 1'b0;
    repeat (10) @(posedge clk);
    #1;
    expect_holding("dvdd lost over the wake", MID_SCALE);
    search_after_dvdd_lost("dvdd lost over the wake", 26);

    // dvdd loss in the wake
    sleep_for("dvdd lost in the wake", 4, 26);
    pd = 1'b0;
    repeat (5) @(posedge clk);
    settle_point;
    dvdd_lost = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    expect_holding("dvdd lost in the wake", MID_SCALE);
    search_after_dvdd_lost("dvdd lost in the wake", 61);

    idle_for(4);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("pheldo_ctrl_tb complete");
    $finish;
  end

endmodule
