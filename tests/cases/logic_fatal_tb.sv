// Case for tests/test_logic.py: a run that prints its figure and then stops on $fatal
module logic_fatal_tb;
  initial begin
    $display("unknown_outputs = 0");
    $fatal(1, "stopped");
  end
endmodule
