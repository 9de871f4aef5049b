// agree_tb: the model's locked frequency at one code and temperature, for the agree bench
// (scripts/agree.tcl), which compares it with one whole-loop transistor run at the same code and
// corner.
//
//   vvp agree_tb.vvp +PARAMS=FILE +CODE=N +TEMP=T
// The model (model/sibtick_model.sv) reads the corner's parameter file; EN rises at 100 ns, as in
// the whole-loop benches; CLK_OUT's frequency is taken from its rising edges over 10 to 30 us,
// long after lock (the model locks within about 1 us, as the transistors do). Prints
//   agree code=N temp_c=T f_mhz=F f_lock_mhz=F2
// (F2: the lock equation at that code, for comparison) and `agree_tb done`; a missing plusarg or
// no CLK_OUT edge stops it with $fatal, and leaves no `agree_tb done`.
`timescale 1ns/1fs
module agree_tb;
    reg en = 1'b0;
    reg [8:0] code;
    wire clk_out;
    string params;
    integer c;
    real t, t_first, t_last;
    integer edges;

    sibtick_model #(.PARAMS("")) dut (.en(en), .code(code), .clk_out(clk_out));

    initial begin
        if (!$value$plusargs("CODE=%d", c)) $fatal(1, "agree_tb: no +CODE");
        if (!$value$plusargs("TEMP=%f", t)) $fatal(1, "agree_tb: no +TEMP");
        if (c < 0 || c > 511) $fatal(1, "agree_tb: code %0d is not 0..511", c);
        code = c[8:0];
        dut.temp_c = t;
        edges = 0;
        #100 en = 1'b1;
        #9900;
        // from 10 us: the rising edges up to 30 us
        wait (clk_out == 1'b0);
        @(posedge clk_out) t_first = $realtime;
        while ($realtime < 30000.0) begin
            @(posedge clk_out);
            edges = edges + 1;
            t_last = $realtime;
        end
        if (edges < 100) $fatal(1, "agree_tb: %0d CLK_OUT edges from 10 to 30 us", edges);
        $display("agree code=%0d temp_c=%0.1f f_mhz=%0.7f f_lock_mhz=%0.7f", c, t,
                 1e3 * edges / (t_last - t_first), dut.f_lock_mhz(c));
        $display("agree_tb done");
        $finish;
    end

    // a CLK_OUT that stops is a failure, never a hang
    initial begin
        #40000;
        $fatal(1, "agree_tb: CLK_OUT stopped before 30 us");
    end
endmodule
