// Reset test of nascam_logic: no control or result output may stay unknown after reset.
`timescale 1ns / 1ps

module nascam_logic_reset_tb;

  localparam real PERIOD = 5.0;

  // Everything unknown at power-up. In reset the user holds SEARCH and WE low and leaves the data inputs
  // undriven; MATCH is unknown until the sense amplifiers have been cleared by a search.
  logic        CLK;
  logic        RST_N;
  logic        OPEN;
  logic        WLEN;
  logic        SEARCH;
  logic        WE;
  logic [15:0] KEY;
  logic [15:0] DIN;
  logic [3:0]  WADDR;
  logic [15:0] MATCH;
  wire         SEARCHQ, WEQ, HIT;
  wire  [15:0] KEYQ, WL, BL, BLB;
  wire  [3:0]  ADDR;

  int checked = 0;
  int unknown = 0;

  nascam_logic dut (
      .CLK(CLK), .RST_N(RST_N), .OPEN(OPEN), .WLEN(WLEN), .SEARCH(SEARCH), .WE(WE),
      .KEY(KEY), .DIN(DIN), .WADDR(WADDR), .MATCH(MATCH),
      .SEARCHQ(SEARCHQ), .WEQ(WEQ), .KEYQ(KEYQ), .WL(WL), .BL(BL), .BLB(BLB), .ADDR(ADDR), .HIT(HIT)
  );

  // UNKNOWN BITS
  // Each output bit counts once, however many checkpoints see it unknown.
  logic [15:0] seen_keyq = '0;
  logic [15:0] seen_wl = '0;
  logic [15:0] seen_bl = '0;
  logic [15:0] seen_blb = '0;
  logic [3:0]  seen_addr = '0;
  logic        seen_hit = 1'b0;
  logic        seen_searchq = 1'b0;
  logic        seen_weq = 1'b0;

  function automatic logic [15:0] unknown_bits(input logic [15:0] value);
    for (int i = 0; i < 16; i++) unknown_bits[i] = $isunknown(value[i]);
  endfunction

  function automatic int ones(input logic [15:0] value);
    ones = 0;
    for (int i = 0; i < 16; i++) ones += (value[i] === 1'b1);
  endfunction

  task automatic report(input string where);
    if ($isunknown({SEARCHQ, WEQ, WL, ADDR, HIT}))
      $display("UNKNOWN %0.2f ns %s: SEARCHQ %b WEQ %b WL %h ADDR %h HIT %b", $realtime, where, SEARCHQ, WEQ, WL, ADDR, HIT);
  endtask

  // The control outputs and the result: known from reset on
  task automatic check_control(input string where);
    report(where);
    seen_searchq |= $isunknown(SEARCHQ);
    seen_weq     |= $isunknown(WEQ);
    seen_wl      |= unknown_bits(WL);
    seen_addr    |= 4'(unknown_bits(16'(ADDR)));
    seen_hit     |= $isunknown(HIT);
  endtask

  // The write data latches open only in a write, the key latches only in a search: BL, BLB and KEYQ are
  // known from the first write and the first search on. Before those the array sees them only through WL and
  // SLEN, which are low.
  task automatic check_bitlines(input string where);
    if ($isunknown({BL, BLB})) $display("UNKNOWN %0.2f ns %s: BL %h BLB %h", $realtime, where, BL, BLB);
    seen_bl  |= unknown_bits(BL);
    seen_blb |= unknown_bits(BLB);
  endtask

  task automatic check_key(input string where);
    if ($isunknown(KEYQ)) $display("UNKNOWN %0.2f ns %s: KEYQ %h", $realtime, where, KEYQ);
    seen_keyq |= unknown_bits(KEYQ);
  endtask

  // CLOCK
  initial begin
    #0.1 CLK = 1'b0;
    forever #(PERIOD / 2) CLK = ~CLK;
  end

  // SEQUENCE
  initial begin
    // POWER-UP AND RESET: the timer holds OPEN high and WLEN low while RST_N is low
    #0.1;
    RST_N  = 1'b0;
    SEARCH = 1'b0;
    WE     = 1'b0;
    OPEN   = 1'b1;
    WLEN   = 1'b0;
    #0.5 check_control("reset asserted");
    #(3 * PERIOD) check_control("reset held over three edges");
    @(negedge CLK) RST_N = 1'b1;
    #0.1 check_control("reset released");
    repeat (2) @(posedge CLK);
    #0.5 check_control("two idle edges after reset");

    // FIRST WRITE: MATCH still unknown, so the result must stay gated
    @(negedge CLK);
    WE    = 1'b1;
    DIN   = 16'h25c3;
    WADDR = 4'd5;
    @(posedge CLK);
    #0.1 OPEN = 1'b0;
    WE    = 1'b0;
    DIN   = 'x;
    WADDR = 'x;
    #0.2 WLEN = 1'b1;
    #0.1 check_control("write, WLEN high");
    check_bitlines("write, WLEN high");
    #0.5 WLEN = 1'b0;
    #0.1 check_control("write, WLEN low");
    #0.2 OPEN = 1'b1;
    #0.1 check_control("write ended");

    // FIRST SEARCH: the sense amplifiers clear MATCH, then decide it
    @(negedge CLK);
    SEARCH = 1'b1;
    KEY    = 16'h25c3;
    @(posedge CLK);
    #0.1 OPEN = 1'b0;
    SEARCH = 1'b0;
    KEY    = 'x;
    #0.1 MATCH = '0;
    #0.1 check_control("search, MATCH cleared");
    check_key("search, MATCH cleared");
    #0.6 MATCH = 16'h0020;
    #0.2 check_control("search decided");
    check_key("search decided");
    #0.5 OPEN = 1'b1;
    #0.1 check_control("search ended");

    checked = 1 + 1 + 16 + 4 + 1 + 16 + 16 + 16;
    unknown = ones(16'(seen_searchq)) + ones(16'(seen_weq)) + ones(seen_wl) + ones(16'(seen_addr))
            + ones(16'(seen_hit)) + ones(seen_bl) + ones(seen_blb) + ones(seen_keyq);
    $display("nascam_logic_reset_tb: %0d unknown output bits of %0d", unknown, checked);
    $finish;
  end

endmodule
