// Priority encoder: the address of the highest-index match, and whether any word matched.
module nascam_prio_enc (
    input  logic [15:0] D,
    output logic [3:0]  Y,
    output logic        ANY
);

  // Boolean equations after "Peripheral System for Tunneling Field-Effect Transistor-Based
  // Content Addressable Memory", section II.D. The last term of Y0 takes D1 itself (true):
  // with a complemented D1 the no-match case would set Y0. Derived from the truth table.
  assign Y[3] = D[15] | D[14] | D[13] | D[12] | D[11] | D[10] | D[9] | D[8];

  assign Y[2] = D[15] | D[14] | D[13] | D[12]
              | ~D[11] & ~D[10] & ~D[9] & ~D[8] & (D[7] | D[6] | D[5] | D[4]);

  assign Y[1] = D[15] | D[14]
              | ~D[13] & ~D[12] & (D[11] | D[10])
              | ~D[13] & ~D[12] & ~D[9] & ~D[8]
                & (D[7] | D[6] | ~D[5] & ~D[4] & (D[3] | D[2]));

  assign Y[0] = D[15]
              | ~D[14] & D[13]
              | ~D[14] & ~D[12] & D[11]
              | ~D[14] & ~D[12] & ~D[10] & D[9]
              | ~D[14] & ~D[12] & ~D[10] & ~D[8]
                & (D[7] | ~D[6] & D[5] | ~D[6] & ~D[4] & D[3] | ~D[6] & ~D[4] & ~D[2] & D[1]);

  assign ANY = D[15] | D[14] | D[13] | D[12] | D[11] | D[10] | D[9] | D[8]
             | D[7] | D[6] | D[5] | D[4] | D[3] | D[2] | D[1] | D[0];

endmodule
