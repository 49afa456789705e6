// Digital logic of the nascam macro: capture latches, write decoder, bitline drivers and result path.
module nascam_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        OPEN,
    input  logic        WLEN,
    input  logic        SEARCH,
    input  logic        WE,
    input  logic [15:0] KEY,
    input  logic [15:0] DIN,
    input  logic [3:0]  WADDR,
    input  logic [15:0] MATCH,
    output logic        SEARCHQ,
    output logic        WEQ,
    output logic [15:0] KEYQ,
    output logic [15:0] WL,
    output logic [15:0] BL,
    output logic [15:0] BLB,
    output logic [3:0]  ADDR,
    output logic        HIT
);

  logic [15:0] dinq;
  logic [3:0]  waddrq;
  logic [3:0]  y;
  logic        any;

  // CAPTURE LATCHES
  nascam_capture u_capture (
      .OPEN   (OPEN),
      .RST_N  (RST_N),
      .SEARCH (SEARCH),
      .WE     (WE),
      .KEY    (KEY),
      .DIN    (DIN),
      .WADDR  (WADDR),
      .SEARCHQ(SEARCHQ),
      .WEQ    (WEQ),
      .KEYQ   (KEYQ),
      .DINQ   (dinq),
      .WADDRQ (waddrq)
  );

  // WRITE PATH
  nascam_wl_decoder u_wl_decoder (
      .WADDRQ(waddrq),
      .WLEN  (WLEN),
      .WL    (WL)
  );

  nascam_bl_driver u_bl_driver (
      .DINQ(dinq),
      .BL  (BL),
      .BLB (BLB)
  );

  // SEARCH RESULT
  nascam_prio_enc u_prio_enc (
      .D  (MATCH),
      .Y  (y),
      .ANY(any)
  );

  nascam_result u_result (
      .CLK    (CLK),
      .RST_N  (RST_N),
      .SEARCHQ(SEARCHQ),
      .Y      (y),
      .ANY    (any),
      .ADDR   (ADDR),
      .HIT    (HIT)
  );

endmodule
