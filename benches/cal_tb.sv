// cal_tb: the calibration of one parameter set (one corner and mismatch sample) by the SAR
// (rtl/sibtick_cal.sv) around the real-number model (model/sibtick_model.sv), for the cal bench
// (scripts/cal.tcl).
//
//   vvp cal_tb.vvp +PARAMS=FILE
// The model is instantiated with PARAMS "" and reads its file from +PARAMS, as in agree_tb.
//
// For each T of -40 0 27 85 125 C: the model's temp_c = T (EN low), an RST_N pulse, EN high with
// REF_CLK at 1 MHz (its own phase, asynchronous to CLK_OUT); the run waits for DONE (2000 us at
// most, else "error: ..." and $fatal), takes the time from EN to DONE, the code that the search
// held after bit 0 (dut.code_sar as the neighbour step begins; the final code when there is none,
// at c* = 511) and the final code, then CLK_OUT's frequency from its rising-edge times over
// 100 us, starting 5 us after DONE. Prints
//   cal temp_c=T code=C code_sar=C1 f_mhz=F f_sar_mhz=F1 time_us=X
// with F1 the model's f_lock_mhz at C1. Then the drift run: a power-up and calibration at 27 C,
// the code held, temp_c moved to each T in turn, 20 us for the loop to lock, f over 100 us:
//   drift temp_c=T code=C f_mhz=F
// and at the end "cal_tb done". A failure ($fatal: no DONE, a code that moves after DONE, CLK_OUT
// stopped, the model's own checks) leaves no "cal_tb done" line.
`timescale 1ns/1fs
module cal_tb;
    localparam real REF_HALF_NS = 500.0;     // REF_CLK 1 MHz
    localparam real REF_PHASE_NS = 211.83;   // its first edge, unrelated to CLK_OUT
    localparam real T_LIMIT_US = 2000.0;
    localparam real MEAS_NS = 100000.0;

    reg RST_N;              // X until the first power-up drives it low
    reg EN = 1'b0;
    reg REF_CLK = 1'b0;
    wire CLK_OUT;
    wire [8:0] CODE;
    wire DONE;

    sibtick_model #(.PARAMS("")) m (.en(EN), .code(CODE), .clk_out(CLK_OUT));
    sibtick_cal dut (.RST_N(RST_N), .REF_CLK(REF_CLK), .CLK_OUT(CLK_OUT), .EN(EN), .CODE(CODE),
                     .DONE(DONE));

    initial begin
        #(REF_PHASE_NS);
        forever #(REF_HALF_NS) REF_CLK = ~REF_CLK;
    end

    // code_sar: the code after bit 0, as the neighbour step begins
    integer code_sar;
    always @(posedge dut.nbr) code_sar = dut.code_sar;

    real t_en, t_done;
    always @(posedge DONE) t_done = $realtime;

    // CODE and DONE never X or Z once RST_N has been applied
    reg checked = 1'b0;
    always @(CODE or DONE)
        if (checked && ($isunknown(CODE) || $isunknown(DONE))) begin
            $display("error: CODE %b DONE %b after reset", CODE, DONE);
            $fatal(1, "cal_tb: X or Z output");
        end

    // A power-up at temperature tc: EN low, RST_N pulse, EN high at t_en.
    task automatic power_up(input real tc);
        EN = 1'b0;
        #200;
        m.temp_c = tc;
        RST_N = 1'b0;
        #100;
        checked = 1'b1;
        RST_N = 1'b1;
        #200;
        code_sar = -1;
        EN = 1'b1;
        t_en = $realtime;
    endtask

    // Waits for DONE, T_LIMIT_US at most after EN.
    task automatic wait_done(input real tc);
        while (DONE !== 1'b1 && $realtime - t_en < T_LIMIT_US * 1e3) #50;
        if (DONE !== 1'b1) begin
            $display("error: no DONE within %.0f us of EN at %0.1f C", T_LIMIT_US, tc);
            $fatal(1, "cal_tb: no DONE");
        end
    endtask

    // CLK_OUT's frequency from its rising edges over MEAS_NS, MHz.
    task automatic measure_f(output real f);
        real t0, t1, t_stop;
        integer n;
        t_stop = $realtime + MEAS_NS + 1000.0;
        fork : watch
            begin
                #(MEAS_NS + 1000.0);
                $display("error: CLK_OUT stopped");
                $fatal(1, "cal_tb: CLK_OUT stopped");
            end
        join_none
        @(posedge CLK_OUT) t0 = $realtime;
        n = 0;
        t1 = t0;
        while (t1 - t0 < MEAS_NS) begin
            @(posedge CLK_OUT) t1 = $realtime;
            n = n + 1;
        end
        disable watch;
        f = 1e3 * n / (t1 - t0);
    endtask

    integer temps [0:4];
    integer i, code_done;
    real f;

    initial begin
        temps[0] = -40; temps[1] = 0; temps[2] = 27; temps[3] = 85; temps[4] = 125;
        wait (m.loaded === 1'b1);

        for (i = 0; i < 5; i = i + 1) begin
            power_up(temps[i]);
            wait_done(temps[i]);
            code_done = CODE;
            if (code_sar < 0) code_sar = code_done;
            #5000;
            measure_f(f);
            if (CODE !== code_done[8:0] || DONE !== 1'b1) begin
                $display("error: CODE %0d DONE %b after DONE with code %0d", CODE, DONE, code_done);
                $fatal(1, "cal_tb: result not held");
            end
            $display("cal temp_c=%0d code=%0d code_sar=%0d f_mhz=%.6f f_sar_mhz=%.6f time_us=%.3f",
                     temps[i], code_done, code_sar, f, m.f_lock_mhz(code_sar),
                     (t_done - t_en) * 1e-3);
        end

        // drift: calibrated at 27 C, the code held while the temperature moves
        power_up(27.0);
        wait_done(27.0);
        code_done = CODE;
        for (i = 0; i < 5; i = i + 1) begin
            m.temp_c = temps[i];
            #20000;
            measure_f(f);
            if (CODE !== code_done[8:0] || DONE !== 1'b1) begin
                $display("error: CODE %0d DONE %b in the drift run, calibrated %0d", CODE, DONE,
                         code_done);
                $fatal(1, "cal_tb: result not held");
            end
            $display("drift temp_c=%0d code=%0d f_mhz=%.6f", temps[i], CODE, f);
        end
        $display("cal_tb done");
        $finish;
    end
endmodule
