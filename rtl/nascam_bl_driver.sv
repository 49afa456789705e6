// Static bitline drivers: BL follows the captured write data, BLB its complement.
module nascam_bl_driver (
    input  logic [15:0] DINQ,
    output logic [15:0] BL,
    output logic [15:0] BLB
);

  // x4: 16 access junctions plus 50 um of wire (about 15 fF), and a cell's pull-up to overpower
  for (genvar i = 0; i < 16; i++) begin : g_bl
    sg13g2_buf_4 u_bl  (.A(DINQ[i]), .X(BL[i]));
    sg13g2_inv_4 u_blb (.A(DINQ[i]), .Y(BLB[i]));
  end

endmodule
