// Test controller as one d_cosim instance: one input and one output vector
`timescale 1ns / 1ps

module ctrl_cosim (
    input  logic [4:0] tester,
    output logic [8:0] pins
);

  lauvref_ctrl ctrl (
      .rst_n (tester[4]),
      .sclk  (tester[3]),
      .sen   (tester[2]),
      .sdi   (tester[1]),
      .commit(tester[0]),
      .sdo   (pins[8]),
      .trim  (pins[7:2]),
      .tsel  (pins[1:0])
  );

endmodule
