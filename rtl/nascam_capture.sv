// Capture latches that hold the operation, key and write inputs while an operation is in progress.
module nascam_capture (
    input  logic        OPEN,
    input  logic        RST_N,
    input  logic        SEARCH,
    input  logic        WE,
    input  logic [15:0] KEY,
    input  logic [15:0] DIN,
    input  logic [3:0]  WADDR,
    output logic        SEARCHQ,
    output logic        WEQ,
    output logic [15:0] KEYQ,
    output logic [15:0] DINQ,
    output logic [3:0]  WADDRQ
);

  logic key_open;
  logic wr_open;

  // LATCH GATES
  // One glitch-free kit AND each, sized for 16 and 20 latch gates (about 2.3 fF each)
  sg13g2_and2_2 u_key_open (.A(OPEN), .B(SEARCH), .X(key_open));
  sg13g2_and2_2 u_wr_open  (.A(OPEN), .B(WE),     .X(wr_open));

  // OPERATION, WE WINS
  always_latch
    if (OPEN) begin
      WEQ     <= WE & RST_N;
      SEARCHQ <= SEARCH & ~WE & RST_N;
    end

  // KEY, CLOCKED ONLY IN A SEARCH
  always_latch
    if (key_open) KEYQ <= KEY;

  // WRITE DATA AND ADDRESS, CLOCKED ONLY IN A WRITE
  always_latch
    if (wr_open) begin
      DINQ   <= DIN;
      WADDRQ <= WADDR;
    end

endmodule
