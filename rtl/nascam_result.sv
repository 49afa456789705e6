// Result-valid flop and output gating: ADDR and HIT read zero from reset until the first search.
module nascam_result (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SEARCHQ,
    input  logic [3:0] Y,
    input  logic       ANY,
    output logic [3:0] ADDR,
    output logic       HIT
);

  logic valid;

  // Cleared by RST_N, set at the first search edge, held until the next reset
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) valid <= 1'b0;
    else        valid <= valid | SEARCHQ;

  assign ADDR = {4{valid}} & Y;
  assign HIT  = valid & ANY;

endmodule
