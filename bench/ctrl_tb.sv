// Self-checking testbench of the serial test controller driving the reference model
`timescale 1ns / 1ps

module ctrl_tb;

  // 25 MHz tester clock: inputs change at the falling edge, 20 ns before the rising edge
  localparam realtime LOW = 20ns;
  localparam realtime HIGH = 20ns;
  localparam realtime SETTLE = 3ns;

  localparam logic [7:0] RESET_WORD = 8'h26;
  localparam int RANDOM_FRAMES = 300;
  localparam int SEED = 38;
  localparam real VREF_LOW = 0.4;
  localparam real VREF_HIGH = 0.8;
  localparam real ATEST_WINDOW = 2e-3;
  localparam int CODES = 64;

  logic rst_n = 1'b1;
  logic sclk = 1'b0;
  logic sen = 1'b0;
  logic sdi = 1'b0;
  logic commit = 1'b0;
  wire sdo;
  wire [5:0] trim;
  wire [1:0] tsel;

  real temp_c = 27.0;
  real vbat = 3.3;
  real vref, atest;
  real expected_vref, expected_atest;

  // expected registers, stepped edge by edge from the controller's rule
  logic [7:0] shadow_word = RESET_WORD;
  logic [7:0] applied_word = RESET_WORD;
  logic [7:0] readback_word = RESET_WORD;

  // the twin follows the expected word, except while the trim procedure scans it
  logic scanning = 1'b0;
  logic [7:0] scan_word = RESET_WORD;
  wire [7:0] reference_word = scanning ? scan_word : applied_word;

  logic sampled;
  int failures = 0;
  int checks = 0;
  int seed = SEED;
  bit code_seen[64];
  bit state_seen[4];

  real target_mv;
  real trim_reading_mv[CODES];
  bit trim_visited[CODES];

  lauvref_ctrl dut (
      .rst_n(rst_n),
      .sclk(sclk),
      .sen(sen),
      .sdi(sdi),
      .commit(commit),
      .sdo(sdo),
      .trim(trim),
      .tsel(tsel)
  );

  lauvref_model model (
      .temp_c(temp_c),
      .vbat(vbat),
      .trim(trim),
      .tsel(tsel),
      .vref(vref),
      .atest(atest)
  );

  // driven straight from the expected word
  lauvref_model reference (
      .temp_c(temp_c),
      .vbat(vbat),
      .trim(reference_word[5:0]),
      .tsel(reference_word[7:6]),
      .vref(expected_vref),
      .atest(expected_atest)
  );

  // checks

  task automatic check_word(input string what, input logic [7:0] got, input logic [7:0] expected);
    checks++;
    if (got !== expected) begin
      failures++;
      $display("mismatch at %0t: %s 0x%02h, expected 0x%02h", $time, what, got, expected);
    end
  endtask

  task automatic check_outputs(input string what, input logic [7:0] expected);
    check_word({what, ": applied word"}, {tsel, trim}, expected);
  endtask

  task automatic check_model(input string what);
    real selected;
    checks++;
    code_seen[applied_word[5:0]] = 1'b1;
    state_seen[applied_word[7:6]] = 1'b1;
    case (applied_word[7:6])
      2'd0: selected = 0.0;
      2'd1: selected = expected_vref;
      2'd2: selected = reference.vbe;
      default: selected = reference.vptat;
    endcase

    // a model left at zero or NaN matches its twin, so VREF gets a window too
    if (vref != expected_vref || atest != expected_atest
        || !(vref > VREF_LOW && vref < VREF_HIGH)
        || (applied_word[7:6] == 2'd0 && atest != 0.0)
        || !(atest > selected - ATEST_WINDOW && atest < selected + ATEST_WINDOW)) begin
      failures++;
      $display("mismatch at %0t: %s: model at trim %0d tsel %0d gives vref %.6f atest %.6f, expected %.6f and %.6f",
               $time, what, applied_word[5:0], applied_word[7:6], vref, atest, expected_vref, selected);
    end
  endtask

  // tester side

  // one period from a falling edge to the next, sdo sampled at the rising edge
  task automatic tick(input logic shift, input logic apply, input logic data);
    sen = shift;
    commit = apply;
    sdi = data;
    #(LOW);
    check_outputs("just before a rising edge", applied_word);
    sampled = sdo;
    sclk = 1'b1;
    if (shift) begin
      shadow_word = {shadow_word[6:0], data};
      readback_word = {readback_word[6:0], 1'b0};
    end else if (apply) begin
      applied_word = shadow_word;
      readback_word = shadow_word;
    end else begin
      readback_word = applied_word;
    end
    #(SETTLE);
    check_outputs("3 ns after a rising edge", applied_word);
    #(HIGH - SETTLE);
    sclk = 1'b0;
  endtask

  // sdi is random on every edge that does not shift
  function automatic logic random_bit();
    return 1'($random(seed));
  endfunction

  task automatic idle(input int edges);
    repeat (edges) tick(1'b0, 1'b0, random_bit());
  endtask

  // commit_edge is the shift edge (0 to 7) that has commit high, or -1 for none
  task automatic frame(input logic [7:0] word, input logic [7:0] expected_read, input int commit_edge = -1);
    logic [7:0] read;
    for (int edge_index = 0; edge_index < 8; edge_index++) begin
      tick(1'b1, edge_index == commit_edge, word[7-edge_index]);
      read[7-edge_index] = sampled;
    end
    check_word("read-back", read, expected_read);
  endtask

  task automatic apply_word(input string what, input logic [7:0] expected);
    tick(1'b0, 1'b1, random_bit());
    check_outputs(what, expected);
    check_model(what);
  endtask

  // reset asserted at a falling edge and released at the next one, with sclk held low
  task automatic reset_pulse(input string what);
    rst_n = 1'b0;
    shadow_word = RESET_WORD;
    applied_word = RESET_WORD;
    readback_word = RESET_WORD;
    #5ns;
    check_outputs({what, ", reset held"}, RESET_WORD);
    #(LOW + HIGH - 5ns);
    rst_n = 1'b1;
  endtask

  // words for the sweep and for the random part

  function automatic logic [7:0] sweep_word(input int code);
    return {2'(code % 4), 6'(code)};
  endfunction

  function automatic int draw(input int range);
    return int'($unsigned($random(seed)) % range);
  endfunction

  // sequences

  task automatic run_reset_word();
    reset_pulse("power-up reset");
    check_model("reset word");
    frame(8'h00, RESET_WORD);
    idle(1);
    check_outputs("shift without commit", RESET_WORD);
  endtask

  // every code once, tsel cycling, with 0, 1 and 3 idle edges on either side of the commit
  task automatic run_sweep();
    logic [7:0] previous;
    logic [7:0] word;
    int gaps[3];
    previous = RESET_WORD;
    gaps = '{0, 1, 3};
    for (int code = 0; code < 64; code++) begin
      word = sweep_word(code);
      frame(word, previous);
      idle(gaps[code % 3]);
      check_outputs("idle edges after a frame", previous);
      apply_word("sweep", word);
      idle(gaps[(code / 3) % 3]);
      check_outputs("idle edges after a commit", word);
      previous = word;
    end
    frame(8'h00, previous);
  endtask

  task automatic run_commit_with_sen();
    logic [7:0] held;
    logic [7:0] word;
    held = applied_word;
    for (int edge_index = 0; edge_index < 8; edge_index++) begin
      word = {edge_index[1:0], 6'(63 - 5 * edge_index)};
      frame(word, readback_word, edge_index);
      check_outputs("commit with sen high", held);
      idle(1);
      check_outputs("idle edge after a commit with sen high", held);
      apply_word("commit after a commit with sen high", word);
      held = word;
    end
  endtask

  // two to five commits in a row, then idle edges and a read-back
  task automatic run_commit_repeats();
    logic [7:0] word;
    for (int count = 2; count <= 5; count++) begin
      word = {2'(count), 6'(11 * count)};
      frame(word, readback_word);
      repeat (count) apply_word("commit repeated", word);
      idle(count - 2);
      frame(~word, word);
      check_outputs("frame after repeated commits", word);
    end
  endtask

  task automatic run_reset_in_frame();
    logic [7:0] word;
    for (int bits = 1; bits < 8; bits++) begin
      word = {2'(bits), 6'(9 * bits)};
      frame(word, readback_word);
      apply_word("commit before a reset", word);
      frame(~word, word);
      for (int edge_index = 0; edge_index < bits; edge_index++)
        tick(1'b1, 1'b0, word[7-edge_index]);
      reset_pulse("reset in a frame");
      if (bits % 2) begin
        // the shadow register lost the partial frame
        apply_word("commit after a reset in a frame", RESET_WORD);
        frame(~word, RESET_WORD);
      end else begin
        // the read-back register holds the reset word until an edge with sen low
        frame(~word, RESET_WORD);
        apply_word("commit of a frame after a reset", ~word);
      end
    end
  endtask

  task automatic run_random();
    logic [7:0] word;
    int commit_edge;
    logic skip_commit;
    int before_commit;
    int after_commit;
    int bits;
    for (int count = 0; count < RANDOM_FRAMES; count++) begin
      word = 8'($random(seed));
      commit_edge = draw(8) == 0 ? draw(8) : -1;
      skip_commit = draw(10) == 0;
      before_commit = draw(5);
      after_commit = draw(5);
      frame(word, readback_word, commit_edge);
      check_outputs("random frame", applied_word);
      idle(before_commit);
      if (skip_commit) begin
        check_outputs("random frame without commit", applied_word);
      end else begin
        apply_word("random commit", word);
        repeat (draw(3)) apply_word("random commit repeated", word);
      end
      idle(after_commit);
      check_outputs("random idle edges", applied_word);

      if (draw(16) == 0) begin
        frame(8'($random(seed)), readback_word);
        bits = 1 + draw(7);
        for (int edge_index = 0; edge_index < bits; edge_index++) tick(1'b1, 1'b0, 1'($random(seed)));
        reset_pulse("random reset in a frame");
        check_model("random reset");
      end
    end
    idle(1);
    frame(8'h00, applied_word);
  endtask

  // tester trim procedure

  // a visited code is loaded with tsel 1 through a frame and a commit, and read on atest
  task automatic trim_measure(input int code);
    logic [7:0] word;
    if (trim_visited[code]) return;
    word = {2'd1, 6'(code)};
    frame(word, readback_word);
    apply_word("trim procedure visit", word);
    trim_reading_mv[code] = atest * 1e3;
    trim_visited[code] = 1'b1;
    $display("trim visit code %0d atest_mv %.6f", code, trim_reading_mv[code]);
    for (int other = 0; other < CODES; other++)
      if (trim_visited[other] && other != code
          && ((other < code) != (trim_reading_mv[other] < trim_reading_mv[code])
              || trim_reading_mv[other] == trim_reading_mv[code])) begin
        failures++;
        $display("mismatch at %0t: trim procedure reads %.6f mV at code %0d and %.6f mV at code %0d",
                 $time, trim_reading_mv[other], other, trim_reading_mv[code], code);
      end
  endtask

  // binary search, ending on the nearer code of the bracket (the lower on a tie)
  task automatic trim_search(output int chosen);
    int low, high, middle;
    low = 0;
    high = CODES - 1;
    trim_measure(low);
    trim_measure(high);
    if (target_mv <= trim_reading_mv[low]) begin
      chosen = low;
    end else if (target_mv >= trim_reading_mv[high]) begin
      chosen = high;
    end else begin
      while (high - low > 1) begin
        middle = (low + high) / 2;
        trim_measure(middle);
        if (trim_reading_mv[middle] <= target_mv) low = middle;
        else high = middle;
      end
      chosen = (target_mv - trim_reading_mv[low] <= trim_reading_mv[high] - target_mv) ? low : high;
    end
  endtask

  // every code of the twin with tsel 1, and the same rule over the whole scan
  task automatic trim_scan(output int expected);
    real scan_mv[CODES];
    int low;
    scanning = 1'b1;
    for (int code = 0; code < CODES; code++) begin
      scan_word = {2'd1, 6'(code)};
      #1ns;
      scan_mv[code] = expected_atest * 1e3;
      checks++;
      if (code > 0 && !(scan_mv[code] > scan_mv[code-1])) begin
        failures++;
        $display("mismatch: twin reads %.6f mV at code %0d and %.6f mV at code %0d",
                 scan_mv[code-1], code - 1, scan_mv[code], code);
      end
      if (trim_visited[code] && trim_reading_mv[code] != scan_mv[code]) begin
        failures++;
        $display("mismatch: trim procedure reads %.6f mV at code %0d, the twin %.6f mV",
                 trim_reading_mv[code], code, scan_mv[code]);
      end
    end
    scanning = 1'b0;
    #1ns;

    if (target_mv <= scan_mv[0]) begin
      expected = 0;
    end else if (target_mv >= scan_mv[CODES-1]) begin
      expected = CODES - 1;
    end else begin
      low = 0;
      while (scan_mv[low+1] <= target_mv) low++;
      expected = (target_mv - scan_mv[low] <= scan_mv[low+1] - target_mv) ? low : low + 1;
    end
  endtask

  task automatic run_tester_trim();
    int chosen;
    int expected;
    logic [7:0] word;
    trim_search(chosen);
    trim_scan(expected);
    $display("trim chosen code %0d target_mv %.6f", chosen, target_mv);
    checks++;
    if (chosen != expected) begin
      failures++;
      $display("mismatch at %0t: trim procedure chose code %0d, the scan of the twin code %0d",
               $time, chosen, expected);
    end

    word = {2'd0, 6'(chosen)};
    frame(word, readback_word);
    apply_word("trimmed code with tsel 0", word);
    idle(1);
    frame(8'h00, word);
    check_outputs("trimmed code after a read-back", word);
  endtask

  // a hung run stops at 20 ms of simulated time, about ninety times the whole sequence
  initial begin
    #20ms;
    $fatal(1, "controller bench did not finish by 20 ms");
  end

  initial begin
    string target_text, rest;
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("target_mv=%s", target_text) || $sscanf(target_text, "%f%s", target_mv, rest) != 1)
      $fatal(1, "controller bench: no +target_mv=MV, or MV is not a number");
    #1ns;
    run_reset_word();
    run_sweep();
    run_commit_with_sen();
    run_commit_repeats();
    run_reset_in_frame();
    run_tester_trim();
    run_random();

    foreach (code_seen[code])
      if (!code_seen[code]) begin
        failures++;
        $display("coverage: trim code %0d never applied and checked", code);
      end
    foreach (state_seen[state])
      if (!state_seen[state]) begin
        failures++;
        $display("coverage: tsel %0d never applied and checked", state);
      end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
