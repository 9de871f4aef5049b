// Self-checking Icarus bench of rtl/sibtick_phase.sv (with the kit's functional cell models for
// the cells that it instantiates).
// Samples every output in the middle of each CK64 half period and compares it with the frame
// table, kept here from its own state counter: state s advances on rising CK64 edges from 0
// after EN rises; PHI_CH is high for s = 2..5, PHI_INT from s = 6 to mid s = 7, PHI_DSCH and
// PHI_XFER from s = 0 to mid s = 1, CLK_OUT = s odd, complements inverted; while EN is low, the
// outputs of state 0 with PHI_CHB high (the dump path open for I_C, the design review, DR13);
// after EN rises and before the first rising edge, the flip-flops hold their reset values.
// EN is dropped three times mid-frame to check the asynchronous reset; it rises twice while CK64
// is low and twice while it is high (once after a 3 ns drop within one half period). Then, eight
// times, every storage element of the design (b0, ch, chb, m0, m1, u1) is overwritten with random
// values at a random instant (b0, m0, m1, u1 at once; ch and chb, instantiated flip-flops, through
// their D inputs forced over the next rising edge): one frame later the outputs must follow the table again from the
// state held in b0, u1 and ch (any state reaches a legal one within a frame), checked for two
// frames. Any miss, or an unknown output after reset, ends the run with a non-zero exit status.
`timescale 1ns/1ps
module phase_tb;
    logic ck = 1'b0, en;                // EN unknown until the supply is up
    wire clk_out, dsch, xfer, xferb, ch, chb, int_, intb;
    int   errors = 0, checks = 0;
    int   s_ref = 0;                  // reference state
    bit   run = 1'b0;                 // reference counter running (EN high)
    bit   skip = 1'b0;                // no checks (the frame after a scramble)

    sibtick_phase dut (.CK64(ck), .EN(en), .CLK_OUT(clk_out), .PHI_DSCH(dsch), .PHI_XFER(xfer),
                       .PHI_XFERB(xferb), .PHI_CH(ch), .PHI_CHB(chb), .PHI_INT(int_),
                       .PHI_INTB(intb));

    always #7.8125 ck = ~ck;         // CK64 = 64 MHz

    always @(posedge ck or negedge en)
        if (!en) begin s_ref <= 0; run <= 1'b0; end
        else begin s_ref <= (s_ref + 1) % 8; run <= 1'b1; end

    // Expected value of each output for state s, first (h = 0) or second (h = 1) half of T.
    // While EN is low the outputs are those of state 0 (PHI_CH low, PHI_CHB high: I_C has its
    // dump path from the moment EN turns it on); before the first rising edge after EN, the
    // flip-flops hold their reset values, which are the same.
    function automatic logic [7:0] expect_out(int s, int h, bit en_now, bit ran);
        logic c_out, c_dsch, c_xfer, c_ch, c_chb, c_int;
        if (!en_now || !ran) begin
            c_out = 1'b0; c_ch = 1'b0; c_chb = 1'b1; c_int = 1'b0; c_xfer = 1'b1;
            c_dsch = 1'b1;
        end else begin
            c_out  = s[0];
            c_ch   = (s >= 2 && s <= 5);
            c_chb  = !c_ch;
            c_int  = (s == 6) || (s == 7 && h == 0);
            c_xfer = (s == 0) || (s == 1 && h == 0);
            c_dsch = c_xfer;
        end
        return {c_out, c_dsch, c_xfer, !c_xfer, c_ch, c_chb, c_int, !c_int};
    endfunction

    task automatic check(int h);
        logic [7:0] got, exp;
        if (skip) return;
        got = {clk_out, dsch, xfer, xferb, ch, chb, int_, intb};
        exp = expect_out(s_ref, h, en, run);
        checks++;
        if (got !== exp) begin
            errors++;
            $display("MISS t=%0t s=%0d h=%0d en=%b: got %b, expected %b", $time, s_ref, h, en, got,
                     exp);
        end
    endtask

    // Sample a quarter period after each edge.
    always @(posedge ck) begin #3.9; check(0); end
    always @(negedge ck) begin #3.9; check(1); end

    initial begin
        #1    en = 1'b0;                // power-up: EN goes low, the async reset acts at once
        #49   en = 1'b1;                // EN rises between edges
        #1000 en = 1'b0;                // reset mid-frame
        #60   en = 1'b1;                // rises while CK64 is low
        #1000 en = 1'b0;
        #60   en = 1'b1;                // rises while CK64 is high (2170 ns)
        #495  en = 1'b0;                // a 3 ns drop within one high CK64 half (2665-2668 ns)
        #3    en = 1'b1;
        #1500;
        repeat (8) begin
            #($urandom_range(1000, 15625) * 1ps);
            skip = 1'b1;
            dut.b0 = $urandom; dut.m0 = $urandom; dut.m1 = $urandom; dut.u1 = $urandom;
            if ($urandom % 2) force dut.i_ch.D = 1'b1; else force dut.i_ch.D = 1'b0;
            if ($urandom % 2) force dut.i_chb.D = 1'b1; else force dut.i_chb.D = 1'b0;
            @(posedge ck);
            #1;
            release dut.i_ch.D;
            release dut.i_chb.D;
            repeat (7) @(posedge ck);
            #1;
            // the state that the design holds: s = 2*G^-1(u1, u0) + b0, u0 on PHI_CH
            case ({dut.u1, dut.ch})
                2'b00: s_ref = 0;
                2'b01: s_ref = 2;
                2'b11: s_ref = 4;
                default: s_ref = 6;
            endcase
            s_ref = s_ref + dut.b0;
            skip = 1'b0;
            repeat (16) @(posedge ck);
        end
        if (checks < 700) begin
            $display("FAIL: only %0d checks", checks);
            $fatal(1);
        end
        if (errors != 0) begin
            $display("FAIL: %0d of %0d checks missed", errors, checks);
            $fatal(1);
        end
        $display("PASS: %0d checks", checks);
        $finish;
    end
endmodule
