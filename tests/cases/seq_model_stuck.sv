// A channel model whose state never leaves OFF, for the sequencer bench's own test.
module aegna_model (
  input  logic pd,
  input  logic rst_a,
  input  logic ready,
  input  real  inp, inn,
  output real  outp, outn,
  output logic [1:0] state
);
  assign outp = 0.0;
  assign outn = 0.0;
  assign state = 2'd0;
endmodule
