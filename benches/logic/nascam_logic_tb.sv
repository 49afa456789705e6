// Self-checking testbench of nascam_logic against a reference model of its function.
`timescale 1ns / 1ps

module nascam_logic_tb;

  localparam real PERIOD = 5.0;

  logic        CLK = 1'b0;
  logic        RST_N;                 // unknown at power-up, then asserted
  logic        OPEN = 1'b1;
  logic        WLEN = 1'b0;
  logic        SEARCH = 1'b0;
  logic        WE = 1'b0;
  logic [15:0] KEY = '0;
  logic [15:0] DIN = '0;
  logic [3:0]  WADDR = '0;
  logic [15:0] MATCH = '0;
  wire         SEARCHQ, WEQ, HIT;
  wire  [15:0] KEYQ, WL, BL, BLB;
  wire  [3:0]  ADDR;

  int checks = 0;
  int failures = 0;
  int seed = 32'h2c3e_0001;

  nascam_logic dut (
      .CLK(CLK), .RST_N(RST_N), .OPEN(OPEN), .WLEN(WLEN), .SEARCH(SEARCH), .WE(WE),
      .KEY(KEY), .DIN(DIN), .WADDR(WADDR), .MATCH(MATCH),
      .SEARCHQ(SEARCHQ), .WEQ(WEQ), .KEYQ(KEYQ), .WL(WL), .BL(BL), .BLB(BLB), .ADDR(ADDR), .HIT(HIT)
  );

  // REFERENCE MODEL
  logic        ref_searchq, ref_weq, ref_valid;
  logic [15:0] ref_keyq, ref_dinq;
  logic [3:0]  ref_waddrq;

  always @* if (OPEN) begin
    ref_weq     = WE && RST_N;
    ref_searchq = SEARCH && !WE && RST_N;
  end

  always @* if (OPEN && SEARCH) ref_keyq = KEY;

  always @* if (OPEN && WE) begin
    ref_dinq   = DIN;
    ref_waddrq = WADDR;
  end

  always @(posedge CLK or negedge RST_N)
    if (!RST_N)           ref_valid <= 1'b0;
    else if (ref_searchq) ref_valid <= 1'b1;

  // Highest-index match by search from the top, not by the encoder's equations
  function automatic logic [4:0] highest(input logic [15:0] match);
    for (int i = 15; i >= 0; i--)
      if (match[i]) return {1'b1, 4'(i)};
    return 5'b0;
  endfunction

  function automatic logic [15:0] wordline(input logic wlen, input logic [3:0] address);
    return wlen ? 16'(1) << address : 16'(0);
  endfunction

  // CHECKS
  task automatic expect_equal(input string what, input string name, input logic [15:0] seen, input logic [15:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %0.2f ns %s: %s = %h, expected %h (MATCH %h)", $realtime, what, name, seen, wanted, MATCH);
    end
  endtask

  task automatic check(input string what);
    logic [4:0] found;
    found = highest(MATCH);
    expect_equal(what, "SEARCHQ", 16'(SEARCHQ), 16'(ref_searchq));
    expect_equal(what, "WEQ", 16'(WEQ), 16'(ref_weq));
    expect_equal(what, "KEYQ", KEYQ, ref_keyq);
    expect_equal(what, "WL", WL, wordline(WLEN, ref_waddrq));
    expect_equal(what, "BL", BL, ref_dinq);
    expect_equal(what, "BLB", BLB, ~ref_dinq);
    expect_equal(what, "ADDR", 16'(ADDR), ref_valid ? 16'(found[3:0]) : 16'(0));
    expect_equal(what, "HIT", 16'(HIT), 16'(ref_valid & found[4]));
  endtask

  // Only the result path: for the exhaustive encoder sweeps
  task automatic check_result(input string what);
    logic [4:0] found;
    found = highest(MATCH);
    expect_equal(what, "ADDR", 16'(ADDR), ref_valid ? 16'(found[3:0]) : 16'(0));
    expect_equal(what, "HIT", 16'(HIT), 16'(ref_valid & found[4]));
  endtask

  // CYCLES
  // One clock period with the timer's order of events: CLK rises; if the latches hold a request, OPEN falls,
  // the sense amplifiers clear MATCH and decide it (search) or WLEN pulses (write), and OPEN rises again;
  // the inputs of the next cycle change at the falling CLK edge. Inputs also change while OPEN is low, which
  // the closed latches must not pass.
  task automatic cycle(input logic search, input logic we, input logic [15:0] key, input logic [15:0] din,
                       input logic [3:0] waddr, input logic [15:0] match);
    logic operation;
    realtime rise;
    SEARCH = search;
    WE     = we;
    KEY    = key;
    DIN    = din;
    WADDR  = waddr;
    #(PERIOD / 2);
    check("before the edge");

    CLK = 1'b1;
    rise = $realtime;
    operation = ref_searchq || ref_weq;
    #0.05 check("at the edge");
    if (operation) begin
      OPEN = 1'b0;
      #0.05 check("latches closed");
      SEARCH = $random(seed);
      WE     = $random(seed);
      KEY    = $random(seed);
      DIN    = $random(seed);
      WADDR  = $random(seed);
      #0.1 check("inputs moved while closed");
      if (ref_weq) begin
        WLEN = 1'b1;
        #0.5 check("WLEN high");
        WLEN = 1'b0;
        #0.1 check("WLEN low");
      end else begin
        MATCH = '0;
        #0.2 check("sense amplifiers cleared");
        MATCH = match;
        #0.4 check("decided");
      end
      SEARCH = search;
      WE     = we;
      KEY    = key;
      DIN    = din;
      WADDR  = waddr;
      #0.1 OPEN = 1'b1;
      #0.1 check("latches open");
    end else begin
      MATCH = match;
      #1.0 check("no operation");
    end
    #(rise + PERIOD / 2 - $realtime) CLK = 1'b0;
  endtask

  task automatic idle(input logic [15:0] match);
    cycle(1'b0, 1'b0, $random(seed), $random(seed), $random(seed), match);
  endtask

  task automatic write(input logic [3:0] waddr, input logic [15:0] din);
    cycle(1'b0, 1'b1, $random(seed), din, waddr, $random(seed));
  endtask

  task automatic search(input logic [15:0] key, input logic [15:0] match);
    cycle(1'b1, 1'b0, key, $random(seed), $random(seed), match);
  endtask

  task automatic sweep_encoder(input string what);
    for (int pattern = 0; pattern < 65536; pattern++) begin
      MATCH = 16'(pattern);
      #0.01 check_result(what);
    end
  endtask

  // SEQUENCES
  initial begin
    // RESET: operation requests, write data and matches all present while RST_N is low
    SEARCH = 1'b1;
    WE     = 1'b1;
    MATCH  = 16'hffff;
    #0.1 RST_N = 1'b0;
    #0.9 check("in reset");
    for (int i = 0; i < 3; i++) cycle(1'b1, i[0], $random(seed), $random(seed), $random(seed), $random(seed));
    SEARCH = 1'b0;
    WE     = 1'b0;
    #(PERIOD / 2) RST_N = 1'b1;
    #0.1 check("reset released");

    // RESULT GATED UNTIL THE FIRST SEARCH: every match pattern, then writes and idle cycles
    sweep_encoder("before the first search");
    for (int word = 0; word < 16; word++) write(4'(word), $random(seed));
    idle(16'hffff);
    cycle(1'b1, 1'b1, 16'h1234, 16'hbeef, 4'd7, 16'h8001);      // WE wins: no search, result stays gated
    check("after a write that also asked for a search");

    // FIRST SEARCH
    search(16'h25c3, 16'h0001);
    search(16'hffff, 16'h0000);
    search(16'h0000, 16'h8804);
    sweep_encoder("after the first search");

    // WRITE PATH: every address, data and its complement, the address moved while closed
    for (int word = 0; word < 16; word++) begin
      write(4'(word), 16'ha5a5 ^ 16'(word * 16'h1111));
      write(4'(word), ~(16'ha5a5 ^ 16'(word * 16'h1111)));
    end
    write(4'd3, 16'h0f0f);
    write(4'd4, 16'hf0f0);                                       // adjacent words back to back

    // RESULT HELD THROUGH WRITES AND IDLE CYCLES
    idle(16'h0400);
    write(4'd9, 16'h5555);
    search(16'h5555, 16'h0200);

    // RESET DURING OPERATION: the result returns to zero at once, requests clear once OPEN is high
    RST_N = 1'b0;
    #0.1 check("reset asserted");
    for (int i = 0; i < 2; i++) cycle(1'b1, 1'b0, $random(seed), $random(seed), $random(seed), 16'hffff);
    #(PERIOD / 2) RST_N = 1'b1;
    #0.1 check("reset released again");
    idle(16'h0020);
    search(16'h0f0f, 16'h0020);

    // RANDOM OPERATIONS
    for (int i = 0; i < 2000; i++) begin
      case ($unsigned($random(seed)) % 4)
        0: idle($random(seed));
        1: write($random(seed), $random(seed));
        2: search($random(seed), $random(seed) & $random(seed));
        3: cycle(1'b1, 1'b1, $random(seed), $random(seed), $random(seed), $random(seed));
      endcase
    end

    $display("nascam_logic_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
