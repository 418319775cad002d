// Sweep of lauvref_model over the four tsel states and the 64 trim codes for
// the model bench: VREF, vbe, vptat and the test pin, at +temp_c and +vbat.
module model_sweep;

  real temp_c, vbat, vref, atest;
  logic [5:0] trim;
  logic [1:0] tsel;

  lauvref_model dut (
    .temp_c(temp_c), .vbat(vbat), .trim(trim), .tsel(tsel), .vref(vref), .atest(atest)
  );

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "model_sweep: no +temp_c");
    if (!$value$plusargs("vbat=%f", vbat)) $fatal(1, "model_sweep: no +vbat");
    for (int state = 0; state < 4; state++)
      for (int code = 0; code < 64; code++) begin
        trim = code;
        tsel = state;
        #1 $display("tsel %0d code %0d vref %.9e vbe %.9e vptat %.9e atest %.9e",
                    state, code, vref, dut.vbe, dut.vptat, atest);
      end
    $finish;
  end

endmodule
