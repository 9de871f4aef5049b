// sibtick_phase: frame counter, divide-by-2 and switch phases of the Sibtick front end.
//
// A frame is 8 CK64 periods T, states s = 0..7 on rising CK64 edges, reset to s = 0 while EN is
// low. The 3-bit state is s = 2*G(u) + b0: b0 is the binary LSB (it toggles on every edge and is
// CLK_OUT, CK64/2 at 50% duty) and u[1:0] a 2-bit Gray counter that steps on the edges where b0
// falls (G: 00, 01, 11, 10 for u = 0, 1, 2, 3). All 8 codes are states of the cycle, so any state
// reaches a legal one within a frame; and u changes one bit at a time, so every phase decoded
// from u alone is free of glitches.
//
//   s          0   1   2   3   4   5   6   7
//   u          00  00  01  01  11  11  10  10
//   PHI_DSCH   ####|##                           start of s0 .. falling CK64 edge in s1 (1.5 T)
//   PHI_XFER   ####|##                           same timing as PHI_DSCH
//   PHI_CH             ####|###|###|###          s2..s5: a flip-flop equal to u[0] (4 T)
//   PHI_INT                            ####|##   start of s6 .. falling CK64 edge in s7 (1.5 T)
//   CLK_OUT    ..##..##..##..##..##..##..##..##  b0
//
// PHI_DSCH = (u == 00) and not f1, PHI_INT = (u == 10) and not f7, where f1 (f7) is s == 1
// (s == 7) taken on the falling CK64 edge: each gate sees one input change at a time, the other
// inputs holding its output, so no phase glitches.
//
// PHI_CH and PHI_CHB come from two flip-flops of the same cell, on the same edge, with equal
// loads: the charge window opens on a rising PHI_CH and closes, make-before-break, on a rising
// PHI_CHB through matched paths. Both are low while EN is low (the charge current is off then).
// While EN is low the other phases are those of state 0: PHI_DSCH and PHI_XFER high, so C0 starts
// the first frame discharged.

module sibtick_phase (
`ifdef USE_POWER_PINS
    inout  wire VDD,
    inout  wire VSS,
`endif
    input  wire CK64,
    input  wire EN,
    output wire CLK_OUT,
    output wire PHI_DSCH,
    output wire PHI_XFER,
    output wire PHI_XFERB,
    output wire PHI_CH,
    output wire PHI_CHB,
    output wire PHI_INT,
    output wire PHI_INTB
);

    logic       b0;     // state LSB, CLK_OUT
    logic [1:0] u;      // Gray-coded upper state bits
    logic       ch;     // charge window, equal to u[0]
    logic       chb;    // its complement, on a matched flip-flop
    logic       f1;     // s == 1 on the falling edge: mid s1 .. mid s2
    logic       f7;     // s == 7 on the falling edge: mid s7 .. mid s0

    // next Gray count, taken when b0 is 1 (s odd, the next state starts a new u)
    wire [1:0] u_next = b0 ? {u[0], !u[1]} : u;

    always_ff @(posedge CK64 or negedge EN) begin
        if (!EN) begin
            b0  <= 1'b0;
            u   <= 2'b00;
            ch  <= 1'b0;
            chb <= 1'b0;
        end else begin
            b0  <= !b0;
            u   <= u_next;
            // ch equals u[0] on a flip-flop of its own, so that PHI_CH and PHI_CHB carry no load
            // but their own; written as a toggle so that synthesis does not share it with u[0]
            ch  <= ch ^ (b0 & (ch ^ !u[1]));
            chb <= !(u[0] ^ (b0 & (u[0] ^ !u[1])));
        end
    end

    always_ff @(negedge CK64 or negedge EN) begin
        if (!EN) begin
            f1 <= 1'b0;
            f7 <= 1'b0;
        end else begin
            f1 <= (u == 2'b00) && b0;
            f7 <= (u == 2'b10) && b0;
        end
    end

    assign CLK_OUT   = b0;
    assign PHI_CH    = ch;
    assign PHI_CHB   = chb;
    assign PHI_DSCH  = (u == 2'b00) && !f1;
    assign PHI_XFER  = (u == 2'b00) && !f1;
    assign PHI_XFERB = !((u == 2'b00) && !f1);
    assign PHI_INT   = (u == 2'b10) && !f7;
    assign PHI_INTB  = !((u == 2'b10) && !f7);

endmodule
