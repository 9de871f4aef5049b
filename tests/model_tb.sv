// model_tb: test top of model/sibtick_model.sv (tests/model.test). EN rises at 100 ns; the model
// runs run_us microseconds from it at code CODE and temp_c TEMP (plusargs +code=N +temp=T
// +run_us=U; defaults 178, 27, 6). CLK_OUT's rising edges give:
//   f_mhz       over the last 32 output periods
//   f_lock_mhz  the model's f_lock_mhz(code) at the same temperature
//   settle_us   EN to the end of the last frame (4 output periods) outside +-0.2% of f_mhz
//   vctrl_v     vctrl at the end
// The parameter file is the model's parameter PARAMS (iverilog -Pmodel_tb.PARAMS=...).
`timescale 1ns/1fs
module model_tb;
    parameter PARAMS = "params.txt";
    reg en = 1'b0;
    reg [8:0] code;
    wire clk_out;
    integer c, n;
    real temp, run_us, t_en, f, ff, settle;
    real edges [0:131071];
    integer k;

    sibtick_model #(.PARAMS(PARAMS)) dut (.en(en), .code(code), .clk_out(clk_out));

    always @(posedge clk_out) begin
        if (n > 131071) $fatal(1, "model_tb: too many edges");
        edges[n] = $realtime;
        n = n + 1;
    end

    initial begin
        n = 0;
        if (!$value$plusargs("code=%d", c)) c = 178;
        if (!$value$plusargs("temp=%f", temp)) temp = 27.0;
        if (!$value$plusargs("run_us=%f", run_us)) run_us = 6.0;
        code = c;
        #1;
        dut.temp_c = temp;
        #99;
        en = 1'b1;
        t_en = $realtime;
        #(run_us * 1000.0);
        if (n < 64) $fatal(1, "model_tb: only %0d CLK_OUT edges", n);
        f = 32.0 / (edges[n-1] - edges[n-33]) * 1e3;
        settle = 0.0;
        for (k = 0; k + 4 < n; k = k + 4) begin
            ff = 4.0 / (edges[k+4] - edges[k]) * 1e3;
            if (ff > f * 1.002 || ff < f * 0.998) settle = (edges[k+4] - t_en) * 1e-3;
        end
        $display("f_mhz = %.6f", f);
        $display("f_lock_mhz = %.6f", dut.f_lock_mhz(c));
        $display("settle_us = %.4f", settle);
        $display("vctrl_v = %.6f", dut.vctrl);
        $finish;
    end
endmodule
