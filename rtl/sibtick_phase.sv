// sibtick_phase: frame counter, divide-by-2 and switch phases of the Sibtick front end.
//
// A frame is 8 CK64 periods T, states s = 0..7 on rising CK64 edges, reset to s = 0 while EN is
// low. The state is s = 2*G(u) + b0: b0 is the binary LSB (it toggles on every rising edge and is
// CLK_OUT, CK64/2 at 50% duty) and u = {u1, u0} a 2-bit Gray (Johnson) count, G: 00, 01, 11, 10,
// that steps on the rising edges that leave an odd state. All 8 codes of (b0, u1, u0) lie on the
// cycle, so any state reaches a legal one within a frame.
//
//   s          0   1   2   3   4   5   6   7
//   u1 u0      00  00  01  01  11  11  10  10
//   PHI_DSCH   ####|##                           start of s0 .. falling CK64 edge in s1 (1.5 T)
//   PHI_XFER   ####|##                           same timing as PHI_DSCH
//   PHI_CH             ####|###|###|###          s2..s5 (4 T): u0
//   PHI_INT                            ####|##   start of s6 .. falling CK64 edge in s7 (1.5 T)
//   CLK_OUT    ..##..##..##..##..##..##..##..##  b0
//
// The next Gray value is taken by two master latches, open while CK64 is low in an odd state:
// their gate gm = !CK64 & b0 (b0 is steady while CK64 is low) is the only logic on the count, in
// place of a multiplexer per bit. m0 <= !u1 and m1 <= u0; each holds its value through the next
// state. u0 is then clocked from m0 into a flip-flop on the rising edge (it is PHI_CH, below), u1
// from m1 into a slave latch open while CK64 is high. A master is thus u advanced by half a
// period: m0 rises at the falling edge in s1 and falls at the one in s5, m1 rises in s3 and falls
// in s7, the half-period ends of PHI_DSCH and PHI_INT. The decodes use them in place of the two
// falling-edge flip-flops of a plain design:
//
//   PHI_DSCH = !m1 & !m0 & !gm   the masters change only while gm is high, which holds this
//                                decode low then: it rises as gm falls at the rising edge into
//                                s0 and falls as gm rises at the falling edge in s1, one gate
//                                after CK64 each; m0, opening in that half period, holds it low
//   PHI_INT  =  m1 & !u0         rises as u0 falls at the rising edge into s6, falls as m1
//                                falls at the falling edge in s7
//
// No decode input changes at the same time as another (masters move on falling edges and only
// while gm holds PHI_DSCH low; u0 moves on rising edges), so neither phase can glitch. The
// master-slave order at the clock edges needs no skew control: gm falls when rising CK64 passes
// the NMOS threshold of its NOR gate, before CK64 reaches the switching point of the clock
// inverters of u1's latch and the flip-flops, and rises only after falling CK64 has passed the
// NOR's series-PMOS threshold, after u1's latch has closed; a slow CK64 edge only widens that
// order (benches/phase_timing.sp runs a copy with 0.5 ns edges).
//
// PHI_CH and PHI_CHB are two equal flip-flops on the same edge with D = m0 and !m0, settled half
// a period before it: the charge window opens on a rising PHI_CH and closes on a rising PHI_CHB,
// each through an equal NOR of the latch that drives the steering switches inside sibtick_rc
// (break before make at both ends, whatever the two nets' skew). So the window is the time between
// two rising edges of equal cells, and their loads must be equal: PHI_CH and PHI_CHB carry their
// wire and a NOR input each and nothing else. The logic that needs u0 takes it from the
// flip-flops' complement outputs, one input each: m1's D from PHI_CHB's Q_N (= u0), the PHI_INT
// decode from PHI_CH's Q_N (= !u0). With m1's D and the decode on PHI_CH itself (~3 fF more
// there), PHI_CH rose later and the window read 42 ps shorter at tt (-18 against +20 ps at lock,
// rc_window; the design review, DR12). Latches were tried for PHI_CH and PHI_CHB: their output
// rises 130 ps slower than it falls.
// While EN is low PHI_CH is reset low and PHI_CHB set high: I_C has its path through the dump
// resistor of sibtick_rc from the moment EN turns it on, so its cascode never leaves saturation
// (with both low, I_C charged the IC node to 0.97 V in the 54 ns before the first PHI_CHB edge at
// ss_cold, and the bias lines took ~100 ns to recover: the design review, DR13); both low would
// also leave the NOR latch of sibtick_rc in either state. A reset and a set flip-flop of the
// library are different cells with different clock-to-output delays, so both are dfbbp_1
// (asynchronous set and reset): PHI_CH's uses its reset, PHI_CHB's its set, and with EN high both
// cells see the same levels on every pin but D, and time their edges alike. (A dfbbp_1 rises
// 70-230 ps slower than it falls; only its rising edges time the window.)
// The rest is reset while EN is low: PHI_DSCH and PHI_XFER high (C0 starts the first frame
// discharged), PHI_INT and CLK_OUT low.
//
// Kit cells are instantiated where synthesis cannot be told the structure:
// - PHI_CH and PHI_CHB's flip-flops, two dfbbp_1 (above: a reset and a set cell would not match);
// - gm, the masters' gate, is a clock gate: one nor2 of CK64 and !b0 with the threshold order
//   argued above (synthesis picks a nor2b with its own inverter on b0, or moves the logic);
// - the decodes and the output stage. Synthesis would make PHI_DSCH and PHI_XFER one net (equal
//   functions), build the complements from and/or gates of two stages and load PHI_CHB at will.
//   Here each phase has its own driver, at strength 1: each switch phase of the integrator drives
//   two switch gates (1-2 fF) and its wire; PHI_DSCH 39 fF of gates in sibtick_rc and sibtick_c0
//   and its wire (inv_1: 0.8 ns rise, 0.3 ns fall at tt, 10-90%, where the first cut's clkinv_1
//   gave 0.5 and 0.55 ns; the fall ends the discharge and leads to PHI_CH).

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

    logic b0;           // state LSB, CLK_OUT
    logic m0, m1;       // masters: u advanced by half a period
    logic u1;           // slave of m1
    wire  ch, chb;      // u0 and its complement, on matched flip-flops
    wire  m0n = !m0;    // chb's D
    wire  ch_qn, chb_qn;  // the flip-flops' complement outputs: !u0 and u0, for the logic
    wire  b0n = !b0;
    wire  gm;           // masters' gate: CK64 low in an odd state
    wire  dsch_n;       // PHI_DSCH decoded, before the drivers
    wire  xb;           // its complement, driving PHI_DSCH and PHI_XFER

    always_ff @(posedge CK64 or negedge EN)
        if (!EN) b0 <= 1'b0;
        else     b0 <= b0n;

    // u0 (PHI_CH), reset low, and its complement (PHI_CHB), set high, on equal cells
    sky130_fd_sc_hd__dfbbp_1 i_ch  (.CLK(CK64), .D(m0),  .RESET_B(EN),   .SET_B(1'b1), .Q(ch),
                                    .Q_N(ch_qn));
    sky130_fd_sc_hd__dfbbp_1 i_chb (.CLK(CK64), .D(m0n), .RESET_B(1'b1), .SET_B(EN),   .Q(chb),
                                    .Q_N(chb_qn));

    sky130_fd_sc_hd__nor2_1 i_gm (.A(CK64), .B(b0n), .Y(gm));

    always_latch
        if (!EN) begin
            m0 <= 1'b0;
            m1 <= 1'b0;
        end else if (gm) begin
            m0 <= !u1;
            m1 <= chb_qn;   // u0, from PHI_CHB's flip-flop
        end

    always_latch
        if (!EN)       u1 <= 1'b0;
        else if (CK64) u1 <= m1;

    assign CLK_OUT = b0;
    assign PHI_CH  = ch;
    assign PHI_CHB = chb;

    // PHI_DSCH = !m1 & !m0 & !gm. The masters change only while gm is high, which holds the
    // decode low then: PHI_DSCH rises as gm falls at the rising edge into s0 and falls as gm
    // rises at the falling edge in s1, one gate after CK64 each; m0, open in that same half
    // period, holds it low from there on. PHI_XFERB from the decode; PHI_DSCH and PHI_XFER from a
    // lightly loaded copy of it, xb, so that the end of the discharge does not wait for the
    // integrator's load on PHI_XFERB.
    sky130_fd_sc_hd__nor3_1   i_dsch  (.A(m1), .B(m0), .C(gm), .Y(dsch_n));
    sky130_fd_sc_hd__inv_1    i_xferb (.A(dsch_n), .Y(PHI_XFERB));
    sky130_fd_sc_hd__inv_1    i_xb    (.A(dsch_n), .Y(xb));
    sky130_fd_sc_hd__inv_1    i_dschd (.A(xb), .Y(PHI_DSCH));
    sky130_fd_sc_hd__inv_1    i_xfer  (.A(xb), .Y(PHI_XFER));

    // PHI_INT = m1 & !u0, !u0 taken from PHI_CH's flip-flop (Q_N); PHI_INTB one inverter after.
    sky130_fd_sc_hd__and2_1   i_int   (.A(ch_qn), .B(m1), .X(PHI_INT));
    sky130_fd_sc_hd__inv_1    i_intb  (.A(PHI_INT), .Y(PHI_INTB));

endmodule
