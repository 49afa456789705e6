// Write wordline decoder: WL[i] is the decoded captured address ANDed with WLEN in the last gate.
module nascam_wl_decoder (
    input  logic [3:0]  WADDRQ,
    input  logic        WLEN,
    output logic [15:0] WL
);

  logic        wlen_buf;
  logic [15:0] dec;

  // 16 last gates, about 41 fF: the timer sees one buffer input
  sg13g2_buf_4 u_wlen_buf (.A(WLEN), .X(wlen_buf));

  // WLEN in the last gate (design review R2): the captured address settles before WLEN rises.
  // Load 32 access gates of 0.3 um (about 22 fF) plus 50 um of wire (about 10 fF).
  for (genvar i = 0; i < 16; i++) begin : g_wl
    assign dec[i] = (WADDRQ == 4'(i));
    sg13g2_and2_2 u_wl_and (.A(dec[i]), .B(wlen_buf), .X(WL[i]));
  end

endmodule
