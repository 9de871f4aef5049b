// sibtick_cal: power-up calibration of the C0 code against the chip's 1 MHz REF_CLK.
//
// Successive approximation, MSB first over the 9 bits of CODE. Each trial sets its bit, waits for
// the loop to lock at the trial code and counts CLK_OUT over 64 REF_CLK periods (2048 at 32 MHz).
// A count above 2048 means a frequency above 32 MHz: more C0 is needed and the bit is kept (a
// higher code is more C0, a lower frequency). So the search ends at c*, the highest code that
// counts above 2048 when the count falls with the code, and the target lies between c* and c* + 1.
// The trial of bit 0 has counted one of the two (c* itself when bit 0 was kept, c* + 1 when it
// was dropped); a tenth count measures the other, and the code whose count is nearer 2048 is the
// result (ties keep c*). At c* = 511 there is no upper neighbour and the search ends at once.
//
// Timing (REF_CLK periods of 1 us): a lock wait of 8 periods at the first trial (the loop starts
// from its preset and settles within about 3.2 us at the slowest corner) and of 2 periods after
// each later code step (the loop settles within about 1 us of a step); then 64 periods of count.
// The code steps on the CLK_OUT edge that closes a count, so a trial takes 66 periods and the
// whole search 8 + 64 + 8 * 66 + 66 = 666 periods from the first REF_CLK edge that the logic sees
// after EN, inside the 800 us budget.
//
// Clock domains. All flip-flops but the REF_CLK synchronizer's first stage see only CLK_OUT; the
// FSM, the count and the watchdog run in the CLK_OUT domain, and the only signals that cross are
// the one-bit levels REF_CLK and EN:
//   - REF_CLK passes two flip-flops (ref_s1, ref_s2: the second resolves the first's
//     metastability) and two more samples (ref_s3, ref_s4). The filtered level ref_f takes a new
//     value only when ref_s2, ref_s3 and ref_s4 agree on it: three CLK_OUT samples in a row. A runt
//     pulse shorter than a CLK_OUT period covers at most one sample instant, and two at most with
//     a metastable sample at its edge, so it never reaches ref_f. A true edge reaches ref_f four or
//     five CLK_OUT cycles late, the same for every edge, so the window (the CLK_OUT cycles between
//     two filtered rising edges 64 periods apart) is counted to +-1 cycle (0.05% of 2048).
//     ref_rise is a one-cycle pulse on the rising edge of ref_f (edge detector).
//   - EN: while EN is low the analog loop stops and so does CLK_OUT (low), so the FSM cannot sample
//     EN falling. en_s1, en_s2 form a reset synchronizer on EN: their asynchronous clear is
//     RST_N & EN, so en_ok falls at once when EN falls, and is held low while EN is low; it rises
//     only on the second CLK_OUT edge after EN returns. The FSM, at its first edges after EN
//     returns, thus sees en_ok low and aborts a search that was under way (CODE back to 178),
//     then starts a new one from the MSB with the first lock wait once en_ok is high. After DONE
//     the FSM ignores en_ok.
// The count is a plain binary counter in the CLK_OUT domain, started and stopped by ref_rise: no
// multi-bit value crosses a clock domain.
//
// Watchdog: wd counts CLK_OUT cycles since the last change of ref_f (16 cycles a half period at
// 1 MHz). After 256 cycles without one, and only while DONE is low, CODE returns to 178 and the
// FSM waits for REF_CLK; at its next edge the search restarts from the MSB after the first lock
// wait.
//
// After DONE, CODE and DONE hold until the next RST_N, whatever REF_CLK and EN do. RST_N (the
// chip's power-on reset, asynchronous assertion) clears every flip-flop: CODE = 178 and DONE = 0
// from reset. There are no latches and no initial blocks.

`timescale 1ns/1ps
module sibtick_cal (input wire RST_N, input wire REF_CLK, input wire CLK_OUT, input wire EN,
                    output reg [8:0] CODE, output reg DONE);

    localparam logic [8:0]  CODE_DEFAULT = 9'd178;   // typical corner's 32 MHz code
    localparam logic [12:0] TARGET       = 13'd2048; // CLK_OUT cycles in 64 us at 32 MHz
    localparam logic [3:0]  WAIT_FIRST   = 4'd8;     // lock wait at the first trial, REF_CLK periods
    localparam logic [3:0]  WAIT_STEP    = 4'd2;     // lock wait after a code step, REF_CLK periods

    localparam logic [2:0] S_IDLE  = 3'd0;   // EN low or just back: CODE = 178
    localparam logic [2:0] S_LOCK  = 3'd1;   // waiting for lock at the code under test
    localparam logic [2:0] S_COUNT = 3'd2;   // counting CLK_OUT over 64 REF_CLK periods
    localparam logic [2:0] S_NOREF = 3'd3;   // watchdog: no REF_CLK, CODE = 178
    localparam logic [2:0] S_DONE  = 3'd4;   // result held until RST_N

    // ---- REF_CLK synchronizer, runt filter and edge detector
    reg ref_s1, ref_s2, ref_s3, ref_s4, ref_f, ref_f_d;
    always_ff @(posedge CLK_OUT or negedge RST_N) begin
        if (!RST_N) begin
            ref_s1 <= 1'b0; ref_s2 <= 1'b0; ref_s3 <= 1'b0; ref_s4 <= 1'b0;
            ref_f <= 1'b0; ref_f_d <= 1'b0;
        end else begin
            ref_s1 <= REF_CLK;
            ref_s2 <= ref_s1;
            ref_s3 <= ref_s2;
            ref_s4 <= ref_s3;
            if (ref_s2 == ref_s3 && ref_s3 == ref_s4) ref_f <= ref_s4;
            ref_f_d <= ref_f;
        end
    end
    wire ref_rise = ref_f & ~ref_f_d;
    wire ref_edge = ref_f ^ ref_f_d;

    // ---- EN: reset synchronizer (asynchronous clear while EN is low, synchronized release)
    wire en_clr_n = RST_N & EN;
    reg en_s1, en_ok;
    always_ff @(posedge CLK_OUT or negedge en_clr_n) begin
        if (!en_clr_n) begin
            en_s1 <= 1'b0; en_ok <= 1'b0;
        end else begin
            en_s1 <= 1'b1;
            en_ok <= en_s1;
        end
    end

    // ---- REF_CLK watchdog: CLK_OUT cycles since the last edge of ref_f, saturating at 255
    reg [7:0] wd;
    always_ff @(posedge CLK_OUT or negedge RST_N) begin
        if (!RST_N) wd <= 8'd0;
        else if (ref_edge || !en_ok) wd <= 8'd0;
        else if (wd != 8'd255) wd <= wd + 8'd1;
    end
    wire ref_lost = (wd == 8'd255);

    // ---- SAR FSM and count
    reg [2:0]  state;
    reg [3:0]  bitn;      // bit under test, 8..0
    reg        nbr;       // 1: the neighbour step (tenth count) is under way
    reg        nbr_up;    // in the neighbour step: 1 = measuring c* + 1, 0 = measuring c*
    reg [3:0]  wait_n;    // REF_CLK rising edges still to wait for before the count
    reg [5:0]  periods;   // REF_CLK periods counted in the window
    reg [12:0] cnt;       // CLK_OUT cycles in the window, saturating
    reg [12:0] cnt_bit0;  // count of the bit-0 trial, kept for the neighbour step

    // The code that the search had after bit 0 (c*), during the neighbour step; read by benches.
    /* verilator lint_off UNUSEDSIGNAL */
    wire [8:0] code_sar = CODE - {8'd0, nbr_up};
    /* verilator lint_on UNUSEDSIGNAL */

    wire        above = (cnt > TARGET);                 // frequency above 32 MHz: keep the bit
    wire [8:0]  onehot = 9'd1 << bitn;
    wire [8:0]  kept = above ? CODE : (CODE & ~onehot); // the code with the bit decided
    // distances to 2048 of the count just taken and of the bit-0 trial's count
    wire [12:0] dist_now = (cnt >= TARGET) ? cnt - TARGET : TARGET - cnt;
    wire [12:0] dist_b0  = (cnt_bit0 >= TARGET) ? cnt_bit0 - TARGET : TARGET - cnt_bit0;

    always_ff @(posedge CLK_OUT or negedge RST_N) begin
        if (!RST_N) begin
            state <= S_IDLE; CODE <= CODE_DEFAULT; DONE <= 1'b0;
            bitn <= 4'd8; nbr <= 1'b0; nbr_up <= 1'b0; wait_n <= 4'd0;
            periods <= 6'd0; cnt <= 13'd0; cnt_bit0 <= 13'd0;
        end else if (state == S_DONE) begin
            // hold CODE and DONE until RST_N
        end else if (!en_ok) begin
            // EN fell (or has just returned): abort; a new search starts once en_ok is high
            state <= S_IDLE; CODE <= CODE_DEFAULT; nbr <= 1'b0; nbr_up <= 1'b0;
        end else if (ref_lost) begin
            // no REF_CLK edge for 256 CLK_OUT cycles: default code until REF_CLK returns
            state <= S_NOREF; CODE <= CODE_DEFAULT; nbr <= 1'b0; nbr_up <= 1'b0;
        end else begin
            case (state)
                S_IDLE, S_NOREF: begin
                    // en_ok is high; from S_NOREF, only once REF_CLK moves again
                    if (state == S_IDLE || ref_edge) begin
                        state <= S_LOCK; CODE <= 9'b1_0000_0000; bitn <= 4'd8;
                        nbr <= 1'b0; nbr_up <= 1'b0; wait_n <= WAIT_FIRST;
                    end
                end
                S_LOCK: begin
                    if (ref_rise) begin
                        if (wait_n == 4'd1) begin
                            state <= S_COUNT; periods <= 6'd0; cnt <= 13'd1;
                        end else begin
                            wait_n <= wait_n - 4'd1;
                        end
                    end
                end
                S_COUNT: begin
                    if (ref_rise && periods == 6'd63) begin
                        // the window of 64 periods closes on this edge; cnt holds its count
                        state <= S_LOCK; wait_n <= WAIT_STEP;
                        if (nbr) begin
                            // neighbour step: keep the nearer of the two, c* on a tie
                            if (nbr_up) begin
                                if (dist_now < dist_b0) CODE <= CODE;
                                else                    CODE <= CODE - 9'd1;
                            end else begin
                                if (dist_now <= dist_b0) CODE <= CODE;
                                else                     CODE <= CODE + 9'd1;
                            end
                            state <= S_DONE; DONE <= 1'b1;
                        end else if (bitn == 4'd0) begin
                            // bit 0 decided: kept gives c* = CODE, measure c* + 1;
                            // dropped gives c* = CODE - 1, whose upper neighbour was just counted
                            cnt_bit0 <= cnt;
                            if (above && CODE == 9'd511) begin
                                state <= S_DONE; DONE <= 1'b1;
                            end else begin
                                nbr <= 1'b1;
                                nbr_up <= above;
                                CODE <= above ? CODE + 9'd1 : kept;
                            end
                        end else begin
                            CODE <= kept | (onehot >> 1);
                            bitn <= bitn - 4'd1;
                        end
                    end else begin
                        if (ref_rise) periods <= periods + 6'd1;
                        if (cnt != 13'h1fff) cnt <= cnt + 13'd1;
                    end
                end
                default: begin
                    state <= S_IDLE; CODE <= CODE_DEFAULT;
                end
            endcase
        end
    end

endmodule
