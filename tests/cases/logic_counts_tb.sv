// Case for tests/test_logic.py: a run that prints two counts among other lines
module logic_counts_tb;
  initial begin
    $display("mismatch at 40 ns: read-back 0x26, expected 0x27");
    $display("failures = 3");
    $display("checks = 412");
    $finish;
  end
endmodule
