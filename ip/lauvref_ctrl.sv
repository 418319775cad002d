// lauvref_ctrl: serial test controller of the reference.
// The tester shifts an 8-bit word into the shadow register while sen is high
// (tsel[1:0] first, then trim[5:0], MSB first), and a rising sclk edge with
// commit high and sen low applies it to the outputs. Edges with sen low reload
// the read-back register with the word that the outputs hold after the edge,
// and sdo shifts that word out MSB first during the next frame.
`timescale 1ns / 1ps

module lauvref_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sen,
    input  logic       sdi,
    input  logic       commit,
    output logic       sdo,
    output logic [5:0] trim,
    output logic [1:0] tsel
);

  // tsel 0, trim code 38
  localparam logic [7:0] RESET_WORD = 8'h26;

  logic [7:0] shadow;
  logic [7:0] applied;
  logic [7:0] readback;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shadow   <= RESET_WORD;
      applied  <= RESET_WORD;
      readback <= RESET_WORD;
    end else if (sen) begin
      // a commit with sen high is a shift edge and applies nothing
      shadow   <= {shadow[6:0], sdi};
      readback <= {readback[6:0], 1'b0};
    end else if (commit) begin
      applied  <= shadow;
      readback <= shadow;
    end else begin
      readback <= applied;
    end
  end

  assign {tsel, trim} = applied;
  assign sdo = readback[7];

endmodule
