// A channel model whose state never leaves OFF, for the sequencer bench's own test.
module aegna_model #(
  parameter real T_START_S = 0.0
) (
  input  logic pd,
  input  logic rst_a,
  input  logic ready,
  input  real  inp, inn,
  output real  outp, outn,
  output logic dead,
  output logic [1:0] state
);
  assign outp = 0.0;
  assign outn = 0.0;
  assign dead = 1'b0;
  assign state = 2'd0;
endmodule
