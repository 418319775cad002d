// Reset test of the serial test controller, counting unknown outputs
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic rst_n = 1'b1;
  logic sclk = 1'b0;
  logic sen = 1'bx;
  logic sdi = 1'bx;
  logic commit = 1'bx;
  wire sdo;
  wire [5:0] trim;
  wire [1:0] tsel;

  int unknown_outputs = 0;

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

  task automatic count_unknown(input string when);
    if ($isunknown(sdo)) begin
      unknown_outputs++;
      $display("unknown at %0t, %s: sdo %b", $time, when, sdo);
    end
    if ($isunknown(trim)) begin
      unknown_outputs++;
      $display("unknown at %0t, %s: trim %b", $time, when, trim);
    end
    if ($isunknown(tsel)) begin
      unknown_outputs++;
      $display("unknown at %0t, %s: tsel %b", $time, when, tsel);
    end
  endtask

  // one 25 MHz period from a falling edge, inputs set at the falling edge, 20 ns ahead of the rising edge
  task automatic tick(input logic shift, input logic apply, input logic data);
    sen = shift;
    commit = apply;
    sdi = data;
    #20ns;
    sclk = 1'b1;
    #20ns;
    sclk = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // the registers power up unknown; the first event they see is the reset's falling edge
    #1ns;
    rst_n = 1'b0;
    #5ns;
    count_unknown("reset held");

    // clock edges with unknown inputs while reset is held
    repeat (2) tick(1'bx, 1'bx, 1'bx);
    count_unknown("reset held through clock edges");

    // released at a falling edge, with the inputs, and sclk held low for one period
    sen = 1'b0;
    commit = 1'b0;
    sdi = 1'b0;
    rst_n = 1'b1;
    #10ns;
    count_unknown("after reset");
    #30ns;

    // a commit straight after reset applies the shadow register's reset word
    tick(1'b0, 1'b1, 1'b0);
    count_unknown("after a commit of the reset shadow word");

    for (int edge_index = 0; edge_index < 8; edge_index++) begin
      tick(1'b1, 1'b0, edge_index % 3 == 0);
      count_unknown("in the first frame");
    end
    tick(1'b0, 1'b0, 1'b0);
    count_unknown("after the first frame");
    tick(1'b0, 1'b1, 1'b0);
    count_unknown("after the first commit");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
