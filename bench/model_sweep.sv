// Sweep of lauvref_model over the 64 trim codes for the model bench: VREF,
// then the test pin with vbe and with vptat selected, at +temp_c and +vbat.
module model_sweep;

  real temp_c, vbat, vref, atest, vbe, vptat;
  logic [5:0] trim;
  logic [1:0] tsel;

  lauvref_model dut (
    .temp_c(temp_c), .vbat(vbat), .trim(trim), .tsel(tsel), .vref(vref), .atest(atest)
  );

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "model_sweep: no +temp_c");
    if (!$value$plusargs("vbat=%f", vbat)) $fatal(1, "model_sweep: no +vbat");
    for (int code = 0; code < 64; code++) begin
      trim = code;
      tsel = 2'd2;
      #1 vbe = atest;
      tsel = 2'd3;
      #1 vptat = atest;
      tsel = 2'd1;
      #1 $display("code %0d vref %.9e vbe %.9e vptat %.9e", code, vref, vbe, vptat);
    end
    $finish;
  end

endmodule
