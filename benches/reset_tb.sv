// Reset bench of the calibration logic (sibtick_cal): the same bench runs on the RTL and on the
// gate-level netlist that scripts/reset.tcl synthesizes (kit cell models, FUNCTIONAL, unit delay).
// Power-up: RST_N low with no clock, EN and REF_CLK unknown, CLK_OUT low (the loop holds it low
// while EN is low). CODE[8:0] and DONE must be known (0/1) while reset is held, with EN and
// REF_CLK unknown and then known, and right after RST_N is released with the clock still stopped.
// Then EN rises, CLK_OUT (32 MHz) and REF_CLK (1 MHz) run, and the outputs are checked at every
// CLK_OUT falling edge for 120 REF_CLK periods: the first lock wait, the first count and the
// first code steps.
// Prints one line a phase:
//   reset_tb: phase NAME checks N unknown_bits K mask DONE,CODE[8:0]
// (K: output bits unknown at one check or more of the phase; the mask marks them with 1), then
// "reset_tb: end" once every phase has run.
`timescale 1ns/1ps
module reset_tb;
    localparam real T_CLK = 31.25;     // CLK_OUT, 32 MHz
    localparam real T_REF = 1000.0;    // REF_CLK, 1 MHz
    localparam integer RUN_REF = 120;  // REF_CLK periods with the clocks running

    reg RST_N, REF_CLK, CLK_OUT, EN;
    wire [8:0] CODE;
    wire DONE;

    sibtick_cal dut (.RST_N(RST_N), .REF_CLK(REF_CLK), .CLK_OUT(CLK_OUT), .EN(EN),
                     .CODE(CODE), .DONE(DONE));

    reg [9:0] seen;       // output bits unknown at some check of the phase
    integer checks;

    task automatic check;
        reg [9:0] v;
        integer i;
        begin
            v = {DONE, CODE};
            for (i = 0; i < 10; i = i + 1)
                if (v[i] !== 1'b0 && v[i] !== 1'b1) seen[i] = 1'b1;
            checks = checks + 1;
        end
    endtask

    task automatic start_phase;
        begin seen = 10'b0; checks = 0; end
    endtask

    task automatic end_phase(input string name);
        integer i, k;
        begin
            k = 0;
            for (i = 0; i < 10; i = i + 1) k = k + seen[i];
            $display("reset_tb: phase %0s checks %0d unknown_bits %0d mask %b,%b",
                     name, checks, k, seen[9], seen[8:0]);
        end
    endtask

    // The loop's clock and the reference, while running is set.
    reg running = 1'b0;
    always begin
        wait (running);
        #(T_CLK / 2) CLK_OUT = ~CLK_OUT;
    end
    initial begin
        wait (running);
        #(T_REF / 4);
        while (running) begin REF_CLK = ~REF_CLK; #(T_REF / 2); end
    end

    integer n;
    initial begin
        // Power-up: every input unknown but the stopped clock; POR asserts RST_N at once.
        CLK_OUT = 1'b0; REF_CLK = 1'bx; EN = 1'bx; RST_N = 1'bx;
        #1 RST_N = 1'b0;

        // Reset held, EN and REF_CLK still unknown, then known and low.
        start_phase;
        for (n = 0; n < 10; n = n + 1) begin #10 check; end
        EN = 1'b0; REF_CLK = 1'b0;
        for (n = 0; n < 10; n = n + 1) begin #10 check; end
        end_phase("held");

        // Release with the clock stopped, REF_CLK low, EN low.
        RST_N = 1'b1;
        start_phase;
        #0.001 check;
        for (n = 0; n < 10; n = n + 1) begin #10 check; end
        end_phase("released");

        // EN high, then the loop's clock and the reference run.
        start_phase;
        EN = 1'b1;
        #100 check;
        running = 1'b1;
        repeat (RUN_REF * 32) begin @(negedge CLK_OUT) check; end
        running = 1'b0;
        end_phase("running");
        $display("reset_tb: end");
        $finish;
    end
endmodule
