// sibtick_model: real-number model of the locked loop, frame by frame, for the calibration benches.
//
// Every figure comes from the parameter file PARAMS (scripts/params.tcl writes it from one
// ngspice run of the block benches at a corner and mismatch sample; format below). Frame by
// frame, as the architecture's equations (a frame is 8 CK64 periods = 4 CLK_OUT periods):
//
//   t_ck  = 1 / f_ck64(vctrl)                      VCO and V2I curve, CK64 against VCTRL
//   t_CH  = 4 t_ck + t_win                         the charge window that C0 sees
//   V_C   = I_C t_CH / C0(code)                    C0(code) = C(0) + sum of set bits' increments
//   V_R   = I_R R0
//   vctrl += eta (C_S/C_INT) (V_C - V_R - V_os)    one charge transfer, held inside the clamps
//
// so at lock f_out = f_ck64 / 2 = 2 / (C0 (I_R R0 + V_os) / I_C - t_win). Every quantity is
// interpolated linearly in temperature between the file's rows; the VCO curve linearly in VCTRL
// between its points and held at its end points outside them. CLK_OUT = CK64 / 2 at 50% duty:
// it toggles on each CK64 rising edge, the first one t_ck after the frame starts. The code is
// read at the start of each frame and vctrl is updated at its end (the transfer of frame n's
// charge sets the VCO of frame n + 1). While en is low: clk_out low, vctrl at the preset.
//
// Parameter file (comment lines start with #; fields separated by blanks):
//   sibtick_params 1
//   corner NAME
//   seed N
//   source TEXT...
//   t TEMP ir_ua ic_ua r0_kohm vos_mv win_ps                  one a temperature, ascending
//   c TEMP c0_ff d0_ff ... d8_ff                               C(0) and the nine one-hot increments
//   v TEMP N vctrl_1 fck_1 ... vctrl_N fck_N                   CK64 (MHz) against VCTRL (V), ascending
//   int cs_over_ci eta vpre_v vmin_v vmax_v
//   end
// Every temperature of a t line has its c and v lines. The run stops with $fatal on a missing
// file, an unknown or malformed line, a field that is not a number, a missing row or field, no
// final "end", and on temp_c outside the rows' range.
//
// The parameter file is PARAMS; with PARAMS "" it is the plusarg +PARAMS=FILE (an addition to the
// shared interface, for benches that compile once and run at several corners and samples).
//
// Icarus Verilog: iverilog -g2012.
`timescale 1ns/1fs

module sibtick_model #(parameter PARAMS = "params.txt") (input wire en, input wire [8:0] code,
                                                          output reg clk_out);
    real temp_c = 27.0;     // run temperature, C; a bench sets it while en is low
    real vctrl;             // integrator output, V

    localparam integer NT = 16;     // most temperature rows
    localparam integer NV = 64;     // most VCO points a row

    // ---- the file's contents
    integer n_t = 0, n_c = 0, n_v = 0, n_int = 0;
    real t_temp [0:NT-1];
    real t_ir [0:NT-1], t_ic [0:NT-1], t_r0 [0:NT-1], t_vos [0:NT-1], t_win [0:NT-1];
    real c_temp [0:NT-1];
    real c_tab [0:NT*10-1];         // row r: C(0) at r*10, d_i at r*10 + 1 + i (fF)
    real v_temp [0:NT-1];
    integer v_n [0:NT-1];
    real v_vc [0:NT*NV-1], v_f [0:NT*NV-1];
    real cs_over_ci, eta, vpre, vmin, vmax;
    reg loaded = 1'b0;

    // ---- parsing: the file, the current line and its fields' first and last characters
    string pfile;
    string cur;
    integer tok_b [0:2*NV+8];
    integer tok_e [0:2*NV+8];
    integer ntok;
    integer lineno;

    function automatic void bad(input string why);
        $fatal(1, "sibtick_model: %s line %0d: %s", pfile, lineno, why);
    endfunction

    // Splits cur at blanks into fields 0 .. ntok-1.
    function automatic void split;
        integer i, start;
        byte ch;
        ntok = 0;
        start = -1;
        for (i = 0; i <= cur.len(); i = i + 1) begin
            ch = (i < cur.len()) ? cur[i] : 8'd32;
            if (ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13) begin
                if (start >= 0) begin
                    if (ntok > 2*NV + 8) bad("too many fields");
                    tok_b[ntok] = start;
                    tok_e[ntok] = i - 1;
                    ntok = ntok + 1;
                    start = -1;
                end
            end else if (start < 0) start = i;
        end
    endfunction

    // Field k of the current line.
    function automatic string word(input integer k);
        if (k >= ntok) return "";
        return cur.substr(tok_b[k], tok_e[k]);
    endfunction

    // A decimal number: [+-] digits [. digits] [e [+-] digits], digits on at least one side of
    // the point.
    function automatic bit is_num(input string s);
        integer i, nd, ne;
        byte ch;
        i = 0;
        nd = 0;
        if (s.len() == 0) return 0;
        ch = s[0];
        if (ch == "+" || ch == "-") i = 1;
        while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
        if (i < s.len() && s[i] == ".") begin
            i++;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
        end
        if (nd == 0) return 0;
        if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
            ne = 0;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; ne++; end
            if (ne == 0) return 0;
        end
        return i == s.len();
    endfunction

    function automatic real num(input integer k);
        real r;
        string s;
        if (k >= ntok) bad($sformatf("'%s' needs field %0d", word(0), k));
        s = word(k);
        if (!is_num(s) || $sscanf(s, "%f", r) != 1) bad($sformatf("'%s' is not a number", s));
        return r;
    endfunction

    function automatic integer count(input integer k);
        integer n;
        string s;
        if (k >= ntok) bad($sformatf("'%s' needs field %0d", word(0), k));
        s = word(k);
        if (!is_num(s) || $sscanf(s, "%d", n) != 1 || $sformatf("%0d", n) != s)
            bad($sformatf("'%s' is not a whole number", s));
        return n;
    endfunction

    function automatic void fields(input integer n);
        if (ntok != n) bad($sformatf("'%s' takes %0d fields, has %0d", word(0), n - 1, ntok - 1));
    endfunction

    // Index of temperature tc among the t rows, or -1.
    function automatic integer t_row(input real tc);
        integer i;
        for (i = 0; i < n_t; i++) if (t_temp[i] == tc) return i;
        return -1;
    endfunction

    task automatic read_params;
        integer fd, i, k, n, r, seen_head, seen_corner, seen_seed, seen_source, ended;
        string line, key;
        pfile = PARAMS;
        if (pfile == "" && !$value$plusargs("PARAMS=%s", pfile))
            $fatal(1, "sibtick_model: no parameter file (PARAMS is empty and no +PARAMS=FILE)");
        fd = $fopen(pfile, "r");
        lineno = 0;
        if (fd == 0) $fatal(1, "sibtick_model: cannot read the parameter file %s", pfile);
        seen_head = 0; seen_corner = 0; seen_seed = 0; seen_source = 0; ended = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            cur = line;
            split();
            key = word(0);
            if (ntok == 0 || key[0] == "#") continue;
            if (ended) bad("a line after 'end'");
            if (!seen_head && key != "sibtick_params") bad("the first line is not 'sibtick_params 1'");
            if (key == "sibtick_params") begin
                fields(2);
                if (seen_head || count(1) != 1) bad("not 'sibtick_params 1', once, first");
                seen_head = 1;
            end else if (key == "corner") begin
                fields(2);
                seen_corner++;
            end else if (key == "seed") begin
                fields(2);
                n = count(1);
                seen_seed++;
            end else if (key == "source") begin
                if (ntok < 2) bad("'source' without its text");
                seen_source++;
            end else if (key == "t") begin
                fields(7);
                if (n_t >= NT) bad("too many temperature rows");
                t_temp[n_t] = num(1);
                if (n_t > 0 && t_temp[n_t] <= t_temp[n_t-1]) bad("t rows not in ascending temperature");
                t_ir[n_t] = num(2); t_ic[n_t] = num(3); t_r0[n_t] = num(4);
                t_vos[n_t] = num(5); t_win[n_t] = num(6);
                if (t_ir[n_t] <= 0 || t_ic[n_t] <= 0 || t_r0[n_t] <= 0) bad("I_R, I_C and R0 must be positive");
                n_t++;
            end else if (key == "c") begin
                fields(12);
                if (n_c >= NT) bad("too many c rows");
                c_temp[n_c] = num(1);
                for (i = 0; i < 10; i++) c_tab[n_c*10 + i] = num(2 + i);
                if (c_tab[n_c*10] <= 0) bad("C(0) must be positive");
                n_c++;
            end else if (key == "v") begin
                if (n_v >= NT) bad("too many v rows");
                v_temp[n_v] = num(1);
                n = count(2);
                if (n < 2 || n > NV) bad($sformatf("a VCO curve needs 2 to %0d points", NV));
                fields(3 + 2*n);
                v_n[n_v] = n;
                for (i = 0; i < n; i++) begin
                    v_vc[n_v*NV + i] = num(3 + 2*i);
                    v_f[n_v*NV + i] = num(4 + 2*i);
                    if (v_f[n_v*NV + i] <= 0) bad("CK64 frequency must be positive");
                    if (i > 0 && v_vc[n_v*NV + i] <= v_vc[n_v*NV + i - 1]) bad("VCTRL not ascending");
                end
                n_v++;
            end else if (key == "int") begin
                fields(6);
                cs_over_ci = num(1); eta = num(2); vpre = num(3); vmin = num(4); vmax = num(5);
                if (vmin >= vmax || vpre < vmin || vpre > vmax) bad("clamps and preset out of order");
                n_int++;
            end else if (key == "end") begin
                fields(1);
                ended = 1;
            end else bad($sformatf("unknown line '%s'", key));
        end
        $fclose(fd);
        lineno++;
        if (!ended) bad("no final 'end' (file cut short)");
        if (!seen_head) bad("no 'sibtick_params 1'");
        if (seen_corner != 1 || seen_seed != 1 || seen_source < 1) bad("needs one corner, one seed and a source line");
        if (n_int != 1) bad("needs one 'int' line");
        if (n_t < 1) bad("no temperature rows");
        if (n_c != n_t || n_v != n_t) bad("every temperature of a t line needs one c and one v line");
        // each c and v row's temperature is one of the t rows', and stored in the t rows' order
        for (k = 0; k < n_t; k++) begin
            r = t_row(c_temp[k]);
            if (r < 0) bad($sformatf("c row at %g C has no t row", c_temp[k]));
            r = t_row(v_temp[k]);
            if (r < 0) bad($sformatf("v row at %g C has no t row", v_temp[k]));
        end
        for (k = 0; k < n_t; k++) begin
            for (i = k + 1; i < n_t; i++) begin
                if (c_temp[i] == c_temp[k]) bad($sformatf("two c rows at %g C", c_temp[k]));
                if (v_temp[i] == v_temp[k]) bad($sformatf("two v rows at %g C", v_temp[k]));
            end
        end
    endtask

    // ---- interpolation in temperature: rows lo and hi = lo + 1 of the t rows, weight w of hi
    integer ilo, ihi;
    real w;
    function automatic void bracket_temp;
        integer i;
        if (temp_c < t_temp[0] || temp_c > t_temp[n_t-1])
            $fatal(1, "sibtick_model: temperature %g C outside the parameter rows (%g to %g C)",
                   temp_c, t_temp[0], t_temp[n_t-1]);
        ilo = 0;
        for (i = 0; i < n_t - 1; i++) if (temp_c >= t_temp[i]) ilo = i;
        ihi = (n_t > 1) ? ilo + 1 : 0;
        w = (n_t > 1) ? (temp_c - t_temp[ilo]) / (t_temp[ihi] - t_temp[ilo]) : 0.0;
    endfunction

    function automatic real lerp(input real a, input real b);
        return a + w * (b - a);
    endfunction

    // Row of the c (v) table at temperature t_temp[r].
    function automatic integer c_row(input integer r);
        integer i;
        for (i = 0; i < n_c; i++) if (c_temp[i] == t_temp[r]) return i;
        return -1;
    endfunction
    function automatic integer v_row(input integer r);
        integer i;
        for (i = 0; i < n_v; i++) if (v_temp[i] == t_temp[r]) return i;
        return -1;
    endfunction

    // C0 at code c of c row r, fF
    function automatic real c0_row(input integer r, input integer c);
        integer i;
        real s;
        s = c_tab[r*10];
        for (i = 0; i < 9; i++) if (c[i]) s = s + c_tab[r*10 + 1 + i];
        return s;
    endfunction

    // CK64 of v row r at VCTRL v, MHz: linear between points, held at the ends
    function automatic real fck_row(input integer r, input real v);
        integer i, b;
        b = r*NV;
        if (v <= v_vc[b]) return v_f[b];
        if (v >= v_vc[b + v_n[r] - 1]) return v_f[b + v_n[r] - 1];
        for (i = 0; i < v_n[r] - 1; i++)
            if (v <= v_vc[b + i + 1])
                return v_f[b + i] + (v - v_vc[b + i]) * (v_f[b + i + 1] - v_f[b + i]) / (v_vc[b + i + 1] - v_vc[b + i]);
        return v_f[b + v_n[r] - 1];
    endfunction

    // ---- the quantities at temp_c (SI units)
    real p_ir, p_ic, p_r0, p_vos, p_win;
    function automatic void at_temp;
        bracket_temp();
        p_ir = 1e-6 * lerp(t_ir[ilo], t_ir[ihi]);
        p_ic = 1e-6 * lerp(t_ic[ilo], t_ic[ihi]);
        p_r0 = 1e3 * lerp(t_r0[ilo], t_r0[ihi]);
        p_vos = 1e-3 * lerp(t_vos[ilo], t_vos[ihi]);
        p_win = 1e-12 * lerp(t_win[ilo], t_win[ihi]);
    endfunction

    function automatic real c0_farad(input integer c);
        bracket_temp();
        return 1e-15 * lerp(c0_row(c_row(ilo), c), c0_row(c_row(ihi), c));
    endfunction

    function automatic real fck_hz(input real v);
        bracket_temp();
        return 1e6 * lerp(fck_row(v_row(ilo), v), fck_row(v_row(ihi), v));
    endfunction

    // CLK_OUT at lock for code c at temp_c, MHz
    function real f_lock_mhz(input integer c);
        real tx;
        if (!loaded) $fatal(1, "sibtick_model: f_lock_mhz called before the parameters are read");
        at_temp();
        tx = c0_farad(c) * (p_ir * p_r0 + p_vos) / p_ic - p_win;
        if (tx <= 0) $fatal(1, "sibtick_model: no lock at code %0d, %g C", c, temp_c);
        return 2.0 / tx * 1e-6;
    endfunction

    // ---- the loop
    real t_ck_ns, t_ch, v_c, v_r;
    integer code_now;

    initial begin
        clk_out = 1'b0;
        read_params();
        vctrl = vpre;
        loaded = 1'b1;
    end

    always @(en) if (en !== 1'b1) disable run;

    initial begin
        wait (loaded);
        forever begin
            clk_out = 1'b0;
            vctrl = vpre;
            wait (en === 1'b1);
            begin : run
                forever begin
                    if ($isunknown(code)) $fatal(1, "sibtick_model: code is %b with en high", code);
                    code_now = code;
                    at_temp();
                    t_ck_ns = 1e9 / fck_hz(vctrl);
                    repeat (8) #(t_ck_ns) clk_out = ~clk_out;
                    t_ch = 4.0 * t_ck_ns * 1e-9 + p_win;
                    v_c = p_ic * t_ch / c0_farad(code_now);
                    v_r = p_ir * p_r0;
                    vctrl = vctrl + eta * cs_over_ci * (v_c - v_r - p_vos);
                    if (vctrl < vmin) vctrl = vmin;
                    if (vctrl > vmax) vctrl = vmax;
                end
            end
        end
    end
endmodule
