// logic_tb: self-checking bench of the calibration logic (rtl/sibtick_cal.sv) around the
// real-number model of the loop (model/sibtick_model.sv), for the logic bench (scripts/logic.tcl).
//
//   iverilog -g2012 -s logic_tb -P logic_tb.PARAMS="FILE" -o logic_tb.vvp benches/logic_tb.sv \
//       rtl/sibtick_cal.sv model/sibtick_model.sv
//   vvp -n logic_tb.vvp +SET=NAME [+ALL]
//
// PARAMS is the model's parameter file (one corner); NAME names it in the case lines. Without
// +ALL only the normal search runs (case 1); with it every case. REF_CLK is a 1 MHz clock of its
// own phase (asynchronous to CLK_OUT), with runt pulses added through an XOR where a case asks.
// Each case counts its failures and prints "case CASE_SET: ok" or "case CASE_SET: FAIL (n): what"
// (CASE one of normal en_after_done en_mid_search ref_absent ref_late ref_runt
// ref_stop_after_done rst_mid_search, SET the +SET name); info
// lines give the figures. At the end: "logic_tb failures = N". A run that does not get there
// (a $fatal of the model, the time limit below) prints no such line.
//
// The right code: the bench scans the model's f_lock_mhz over all 512 codes at the run's
// temperature; the best code is the one nearest 32 MHz, and the SAR's final code must be it or a
// neighbour, with CLK_OUT measured after DONE within 0.3% of 32 MHz. Monitors that run through
// every case: CODE and DONE never X or Z once RST_N has been applied; whenever DONE rises, CODE is
// the best code or a neighbour.
`timescale 1ns/1fs
module logic_tb;
    parameter PARAMS = "params.txt";

    localparam real REF_HALF_NS = 500.0;     // REF_CLK 1 MHz
    localparam real REF_PHASE_NS = 137.29;   // its first edge, unrelated to CLK_OUT
    localparam real F_TARGET = 32.0;
    localparam real ERR_MAX_PCT = 0.3;
    localparam real T_DONE_MAX_US = 800.0;

    reg RST_N;            // X until the first power-up drives it low, as at a supply ramp
    reg EN = 1'b0;
    reg ref_run = 1'b0;   // REF_CLK runs
    reg ref_gen = 1'b0;
    reg runt = 1'b0;      // a runt pulse: REF_CLK inverted for a few ns
    wire REF_CLK = ref_gen ^ runt;
    wire CLK_OUT;
    wire [8:0] CODE;
    wire DONE;

    sibtick_model #(.PARAMS(PARAMS)) m (.en(EN), .code(CODE), .clk_out(CLK_OUT));
    sibtick_cal dut (.RST_N(RST_N), .REF_CLK(REF_CLK), .CLK_OUT(CLK_OUT), .EN(EN), .CODE(CODE),
                     .DONE(DONE));

    // ---- REF_CLK
    initial begin
        #(REF_PHASE_NS);
        forever begin
            #(REF_HALF_NS);
            ref_gen = ref_run ? ~ref_gen : 1'b0;
        end
    end

    // ---- bookkeeping
    string set_name;
    integer fails = 0;          // failures of the case under way
    integer total = 0;          // failures of the run
    string why;                 // first failure of the case
    integer best, best_lo, best_hi;
    real t_en, t_done;
    integer checked = 0;        // 1 once RST_N has been applied

    task automatic fail(input string s);
        if (fails == 0) why = s;
        fails = fails + 1;
        $display("  failure: %s", s);
    endtask

    task automatic begin_case;
        fails = 0;
        why = "";
    endtask

    // the case's line; NAME_SET names it
    task automatic end_case(input string name);
        if (fails == 0) $display("case %s_%s: ok", name, set_name);
        else $display("case %s_%s: FAIL (%0d): %s", name, set_name, fails, why);
        total = total + fails;
    endtask

    // The best code at the model's present temperature, and the accepted range around it.
    task automatic find_best;
        integer c;
        real e, eb;
        best = 0;
        eb = 1e9;
        for (c = 0; c < 512; c = c + 1) begin
            e = m.f_lock_mhz(c) - F_TARGET;
            if (e < 0) e = -e;
            if (e < eb) begin eb = e; best = c; end
        end
        best_lo = (best > 0) ? best - 1 : 0;
        best_hi = (best < 511) ? best + 1 : 511;
    endtask

    function automatic bit code_ok(input integer c);
        return c >= best_lo && c <= best_hi;
    endfunction

    // ---- monitors
    always @(CODE or DONE) begin
        if (checked && ($isunknown(CODE) || $isunknown(DONE)))
            fail($sformatf("CODE %b DONE %b: X or Z after reset", CODE, DONE));
    end
    always @(posedge DONE) begin
        t_done = $realtime;
        #0;
        if (!code_ok(CODE))
            fail($sformatf("DONE rose with code %0d, best %0d", CODE, best));
    end

    // code_sar: the code after bit 0, sampled as the neighbour step begins
    integer code_sar;
    always @(posedge dut.nbr) code_sar = dut.code_sar;

    // ---- steps
    // RST_N low with EN low, then RST_N high and EN high: t_en.
    task automatic power_up;
        EN = 1'b0;
        #200;
        RST_N = 1'b0;
        #100;
        checked = 1;
        if (CODE !== 9'd178 || DONE !== 1'b0)
            fail($sformatf("in reset: CODE %b DONE %b, not 178 and 0", CODE, DONE));
        RST_N = 1'b1;
        #200;
        code_sar = -1;
        EN = 1'b1;
        t_en = $realtime;
    endtask

    // Waits for DONE up to lim_us after t0; 1 when it came.
    task automatic wait_done(input real t0, input real lim_us, output bit came);
        while (DONE !== 1'b1 && $realtime - t0 < lim_us * 1e3) #50;
        came = (DONE === 1'b1);
    endtask

    // CLK_OUT's frequency from its rising edges over dur_ns, MHz.
    task automatic measure_f(input real dur_ns, output real f);
        real t0, t1;
        integer n;
        @(posedge CLK_OUT) t0 = $realtime;
        n = 0;
        t1 = t0;
        while (t1 - t0 < dur_ns) begin
            @(posedge CLK_OUT) t1 = $realtime;
            n = n + 1;
        end
        f = 1e3 * n / (t1 - t0);
    endtask

    // After DONE: the code is right and CLK_OUT within 0.3% of 32 MHz.
    task automatic check_result(input string what);
        real f, e, fs;
        if (!code_ok(CODE)) fail($sformatf("%s: code %0d, best %0d", what, CODE, best));
        #5000;
        measure_f(50000.0, f);
        e = 100.0 * (f / F_TARGET - 1.0);
        if (e > ERR_MAX_PCT || e < -ERR_MAX_PCT)
            fail($sformatf("%s: f %.5f MHz, error %.4f%%", what, f, e));
        fs = (code_sar >= 0) ? m.f_lock_mhz(code_sar) : m.f_lock_mhz(CODE);
        $display("  info %s %s: code %0d best %0d code_sar %0d time_us %.3f f_mhz %.5f err_pct %.4f f_lock_mhz %.5f err_sar_pct %.4f",
                 set_name, what, CODE, best, (code_sar >= 0) ? code_sar : CODE,
                 (t_done - t_en) * 1e-3, f, e, m.f_lock_mhz(CODE), 100.0 * (fs / F_TARGET - 1.0));
    endtask

    // A normal search from power-up: DONE within 800 us, right code and frequency.
    task automatic normal_search(input string what);
        bit came;
        power_up();
        wait_done(t_en, 2000.0, came);
        if (!came) fail($sformatf("%s: no DONE within 2000 us of EN", what));
        else begin
            if (t_done - t_en > T_DONE_MAX_US * 1e3)
                fail($sformatf("%s: DONE %.3f us after EN", what, (t_done - t_en) * 1e-3));
            check_result(what);
        end
    endtask

    // A runt pulse on REF_CLK, 3 ns, about 250 ns into the present half period, placed across a
    // rising CLK_OUT edge (the model's half period is about 15.6 ns at 32 MHz) so that the
    // synchronizer's first stage samples it.
    task automatic runt_pulse;
        @(ref_gen);
        #250;
        @(negedge CLK_OUT);
        #14;
        runt = 1'b1;
        #3;
        runt = 1'b0;
    endtask

    // ---- the cases
    bit came;
    reg [8:0] code_held;
    integer moved;
    integer i;
    real t_ref;
    always @(CODE or DONE) if (checked) moved = moved + 1;

    initial begin
        if (!$value$plusargs("SET=%s", set_name)) set_name = "params";
        wait (m.loaded === 1'b1);
        find_best();
        $display("  info %s: best code %0d (f_lock %.5f MHz), 27 C", set_name, best,
                 m.f_lock_mhz(best));
        ref_run = 1'b1;

        // 1. normal search
        begin_case();
        normal_search("normal");
        end_case("normal");

        if ($test$plusargs("ALL")) begin
            // 2. EN toggled after DONE: CODE and DONE hold
            begin_case();
            if (DONE !== 1'b1) fail("no DONE before the case");
            code_held = CODE;
            moved = 0;
            for (i = 0; i < 4; i = i + 1) begin
                EN = 1'b0;
                #(10000 + 1370 * i);
                EN = 1'b1;
                #(20000 + 730 * i);
            end
            EN = 1'b0;      // a short dip
            #40;
            EN = 1'b1;
            #20000;
            if (moved != 0 || CODE !== code_held || DONE !== 1'b1)
                fail($sformatf("CODE %0d DONE %b after EN toggles (held %0d, %0d changes)", CODE,
                               DONE, code_held, moved));
            end_case("en_after_done");

            // 3. EN falling mid-search (in a bit trial, in the neighbour step, a 40 ns dip):
            // DONE only with the right code; the search completes after EN returns.
            begin_case();
            power_up();
            #300000;
            EN = 1'b0;
            #10000;
            if (DONE !== 1'b0) fail("DONE with EN low mid-search");
            EN = 1'b1;
            t_en = $realtime;
            wait_done(t_en, 2000.0, came);
            if (!came) fail("no DONE after EN returned at 310 us");
            else begin
                if (t_done - t_en > T_DONE_MAX_US * 1e3)
                    fail($sformatf("DONE %.3f us after EN returned", (t_done - t_en) * 1e-3));
                check_result("en_mid_trial");
            end
            power_up();
            while (dut.nbr !== 1'b1 && DONE !== 1'b1 && $realtime - t_en < 2.0e6) #50;
            if (dut.nbr === 1'b1) begin
                #30000;
                EN = 1'b0;
                #5000;
                if (DONE !== 1'b0) fail("DONE with EN low in the neighbour step");
                EN = 1'b1;
                t_en = $realtime;
                wait_done(t_en, 2000.0, came);
                if (!came) fail("no DONE after EN returned in the neighbour step");
                else check_result("en_mid_neighbour");
            end else if (DONE === 1'b1) begin
                // c* = 511 has no neighbour step; the result is judged as any other
                $display("  info %s: no neighbour step (code %0d)", set_name, CODE);
                check_result("en_mid_neighbour");
            end else fail("neither the neighbour step nor DONE within 2000 us of EN");
            power_up();
            #200000;
            EN = 1'b0;
            #40;
            EN = 1'b1;
            t_en = $realtime;
            wait_done(t_en, 2000.0, came);
            if (!came) fail("no DONE after a 40 ns EN dip");
            else check_result("en_dip");
            end_case("en_mid_search");

            // 4a. REF_CLK absent from the start: DONE low, CODE 178
            begin_case();
            ref_run = 1'b0;
            power_up();
            #900000;
            if (DONE !== 1'b0 || CODE !== 9'd178)
                fail($sformatf("no REF_CLK for 900 us: CODE %0d DONE %b", CODE, DONE));
            end_case("ref_absent");

            // 4b. REF_CLK late: starts 300 us after EN; the search completes after it starts
            begin_case();
            power_up();
            #300000;
            if (DONE !== 1'b0 || CODE !== 9'd178)
                fail($sformatf("before REF_CLK: CODE %0d DONE %b", CODE, DONE));
            ref_run = 1'b1;
            t_ref = $realtime;
            wait_done(t_ref, 2000.0, came);
            if (!came) fail("no DONE after REF_CLK started");
            else begin
                if (t_done - t_ref > T_DONE_MAX_US * 1e3)
                    fail($sformatf("DONE %.3f us after REF_CLK started", (t_done - t_ref) * 1e-3));
                check_result("ref_late");
            end
            end_case("ref_late");

            // 4c. runt pulses of 3 ns on REF_CLK, one every 7.3 us through the search, high ones
            // in its low half periods and low ones in its high half periods
            begin_case();
            power_up();
            fork
                begin
                    while (DONE !== 1'b1 && $realtime - t_en < 1.0e6) begin
                        #7300;
                        runt_pulse();
                    end
                end
                begin
                    wait_done(t_en, 2000.0, came);
                end
            join
            if (!came) fail("no DONE with runt pulses");
            else begin
                if (t_done - t_en > T_DONE_MAX_US * 1e3)
                    fail($sformatf("DONE %.3f us after EN", (t_done - t_en) * 1e-3));
                check_result("ref_runt");
            end
            end_case("ref_runt");

            // 4d. REF_CLK stopped after DONE: CODE and DONE hold
            begin_case();
            code_held = CODE;
            moved = 0;
            ref_run = 1'b0;
            #100000;
            ref_run = 1'b1;
            #20000;
            if (moved != 0 || CODE !== code_held || DONE !== 1'b1)
                fail($sformatf("CODE %0d DONE %b with REF_CLK stopped after DONE (held %0d)",
                               CODE, DONE, code_held));
            end_case("ref_stop_after_done");

            // 5. RST_N pulsed mid-search, EN high: defaults at once, then a full search
            begin_case();
            power_up();
            #400000;
            RST_N = 1'b0;
            #1;
            if (CODE !== 9'd178 || DONE !== 1'b0)
                fail($sformatf("1 ns into RST_N: CODE %0d DONE %b", CODE, DONE));
            #99;
            RST_N = 1'b1;
            t_en = $realtime;
            code_sar = -1;
            wait_done(t_en, 2000.0, came);
            if (!came) fail("no DONE after RST_N");
            else begin
                if (t_done - t_en > T_DONE_MAX_US * 1e3)
                    fail($sformatf("DONE %.3f us after RST_N", (t_done - t_en) * 1e-3));
                check_result("rst_mid_search");
            end
            end_case("rst_mid_search");
        end

        $display("logic_tb failures = %0d", total);
        $finish;
    end

    // the run's time limit: a hang is a failure of the run, never a pass
    initial begin
        #20_000_000;
        $fatal(1, "logic_tb: time limit of 20 ms reached");
    end
endmodule
