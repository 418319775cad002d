// Tester trim procedure on lauvref_model through the serial test controller.
// At +temp_c and +vbat it loads each visited code with tsel 1 over the serial
// port, reads the test pin and runs the binary search that ends on the nearer
// of the two codes bracketing +target_mv, then applies the chosen code with
// tsel 0 and reads VREF in use.
`timescale 1ns / 1ps

module trim_record_tb;

  localparam real SCLK_NS = 40.0;      // 25 MHz, the tester's fastest clock
  localparam real SETTLE_NS = 2.0e6;   // test pin settling after a new state
  localparam int CODES = 64;

  logic rst_n, sclk, sen, sdi, commit, sdo;
  logic [5:0] trim;
  logic [1:0] tsel;
  real temp_c, vbat, vref, atest, target_mv;

  lauvref_ctrl ctrl (
    .rst_n(rst_n), .sclk(sclk), .sen(sen), .sdi(sdi), .commit(commit),
    .sdo(sdo), .trim(trim), .tsel(tsel)
  );

  lauvref_model model (
    .temp_c(temp_c), .vbat(vbat), .trim(trim), .tsel(tsel), .vref(vref), .atest(atest)
  );

  real seen_mv [CODES];
  bit visited [CODES];

  task automatic clock_edge();
    #(SCLK_NS / 2) sclk = 1'b1;
    #(SCLK_NS / 2) sclk = 1'b0;
  endtask

  // one frame, tsel[1:0] then trim[5:0], MSB first, then the commit edge
  task automatic load(input logic [1:0] state, input int code);
    logic [7:0] word;
    word = {state, 6'(code)};
    sen = 1'b1;
    commit = 1'b0;
    for (int k = 7; k >= 0; k--) begin
      sdi = word[k];
      clock_edge();
    end
    sen = 1'b0;
    commit = 1'b1;
    clock_edge();
    commit = 1'b0;
    if (tsel !== state || trim !== 6'(code))
      $fatal(1, "trim_record_tb: loaded tsel %0d code %0d, controller applies tsel %0d code %0d",
             state, code, tsel, trim);
    #(SETTLE_NS);
  endtask

  task automatic measure(input int code, output real mv);
    if (!visited[code]) begin
      load(2'd1, code);
      seen_mv[code] = atest * 1e3;
      visited[code] = 1'b1;
      for (int other = 0; other < CODES; other++)
        if (visited[other] && other != code
            && ((other < code) != (seen_mv[other] < seen_mv[code])
                || seen_mv[other] == seen_mv[code]))
          $fatal(1, "trim_record_tb: the pin does not rise with the code: %.6f mV at %0d, %.6f mV at %0d",
                 seen_mv[other], other, seen_mv[code], code);
      $display("visit code %0d pin_mv %.6f", code, seen_mv[code]);
    end
    mv = seen_mv[code];
  endtask

  initial begin
    int low, high, middle, chosen;
    real low_mv, high_mv, middle_mv;

    if (!$value$plusargs("target_mv=%f", target_mv)) $fatal(1, "trim_record_tb: no +target_mv");
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "trim_record_tb: no +temp_c");
    if (!$value$plusargs("vbat=%f", vbat)) $fatal(1, "trim_record_tb: no +vbat");
    rst_n = 1'b0;
    sclk = 1'b0;
    sen = 1'b0;
    sdi = 1'b0;
    commit = 1'b0;
    #(4 * SCLK_NS) rst_n = 1'b1;
    #(4 * SCLK_NS);
    if (tsel !== 2'd0 || trim !== 6'd38 || atest != 0.0)
      $fatal(1, "trim_record_tb: after reset tsel %0d code %0d, test pin %g V", tsel, trim, atest);

    // both ends first, then halve the bracket
    low = 0;
    high = CODES - 1;
    measure(low, low_mv);
    measure(high, high_mv);
    if (target_mv <= low_mv) begin
      chosen = low;
    end else if (target_mv >= high_mv) begin
      chosen = high;
    end else begin
      while (high - low > 1) begin
        middle = (low + high) / 2;
        measure(middle, middle_mv);
        if (middle_mv <= target_mv) low = middle;
        else high = middle;
      end
      measure(low, low_mv);
      measure(high, high_mv);
      chosen = (target_mv - low_mv <= high_mv - target_mv) ? low : high;
    end

    load(2'd1, chosen);
    $display("chosen code %0d pin_mv %.6f", chosen, atest * 1e3);
    load(2'd0, chosen);
    if (atest != 0.0) $fatal(1, "trim_record_tb: test pin %g V with tsel 0", atest);
    $display("in_use code %0d vref_mv %.6f", chosen, vref * 1e3);
    $finish;
  end

endmodule
