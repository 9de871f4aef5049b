* params_c0 - part of the parameter deck (benches/params.sp): C(0) and the nine one-hot increments
*
* The method and circuit of benches/c0.sp, with the switches in place: after PHI_DSCH an ideal
* Iq = 100 uA charges VC and C = Iq t / (VT - V0), VT the lock level V_R = I_R R0 at that
* temperature from the bias part (list tvlist; c0.sp: 0.45 V, V_R at 27 C, tt: the off plates'
* junctions make C depend on the level that V_C reaches); one front end (sibtick_rc,
* sibtick_c0, VC with the core's wire load) at codes 0, 1, 2, ..., 256, one transient each
* (alterparam and reset keep the same circuit, and under mismatch the same draw), at -40,
* 0, 27, 85, 125 C. Shortened against c0.sp: every code only at one temperature, tfull (the corner's
* own, set by scripts/params.tcl), codes 0 and 511 at the others (the increments there are scaled by
* scripts/params.tcl with C(511) - C(0): the units are MIM, which has no TC in the kit, and only
* the off-state junctions move); PHI_DSCH falls at 10 ns and Iq starts at 15 ns (c0.sp: 20 and
* 25 ns), the run ends at 70 ns (C(511) at ss_cold, -40 C reaches V_R = 0.51 V 50 ns after Iq
* starts), and its steps are at most 0.25 ns (c0.sp: 0.05 ns; at 27 C, tt,
* 0.1 ns moved C(0) by 0.003% and the increments by at most 0.13%); code 178 (c0.sp's check of
* the sum) is left out. Appends
*   c0 TFULL c0_ff d0_ff ... d8_ff c511_ff
*   c0ends TEMP c0_ff c511_ff         (each other temperature)
* to params.out in the run folder, and C(178) at tfull (fF) to the variable c178_full.
.include ../spice/sibtick_wires.spice
.include kdist_out.spice

.func bit(x, n) {floor(x / pow(2, n)) - 2 * floor(x / pow(2, n + 1))}
.param code = 0
.param iq = 100u
.param ton = 15n

vdd vdd 0 {vdd}
vds dsch_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rds dsch_s dsch 100
cw_dsch dsch 0 {cw_dsch}
vb8 b8s 0 {vdd*bit(code, 8)}
vb7 b7s 0 {vdd*bit(code, 7)}
vb6 b6s 0 {vdd*bit(code, 6)}
vb5 b5s 0 {vdd*bit(code, 5)}
vb4 b4s 0 {vdd*bit(code, 4)}
vb3 b3s 0 {vdd*bit(code, 3)}
vb2 b2s 0 {vdd*bit(code, 2)}
vb1 b1s 0 {vdd*bit(code, 1)}
vb0 b0s 0 {vdd*bit(code, 0)}
rb8 b8s b8 1k
rb7 b7s b7 1k
rb6 b6s b6 1k
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
* I_R and I_C, dumped, each with the capacitance of kdist's output (as c0.sp)
xir vdd 0 vdd vr kdist_out cw=97f
xic vdd 0 vdd ic kdist_out
cw_vr vr 0 {cw_vr}
cw_ic ic 0 {cw_ic}
cw_vc vc 0 {cw_vc}
xrc vdd 0 vr ic vc dsch 0 vdd sibtick_rc
xc0 vc 0 vdd dsch b8 b7 b6 b5 b4 b3 b2 b1 b0 sibtick_c0
iq 0 vc pwl(0 0 {ton} 0 {ton+0.1n} {iq})

.control
set num_threads=1
* ptemps: the temperatures; tfull: the one with every code (params.tcl sets both before the part)
if $?ptemps = 0
  set ptemps = ( -40 0 27 85 125 )
end
if $?tfull = 0
  set tfull = 27
end
if $?tvlist = 0
  set tvlist = ( )
  foreach tc $ptemps
    set tvlist = ( $tvlist $tc 0.45 )
  end
end
save v(vc)
setplot const
let cm = vector(11)
let n = 0
set havet = 0
foreach item $tvlist
 if $havet = 0
  set tc = $item
  set havet = 1
 else
  set havet = 0
  set vtl = $item
  if $tc = $tfull
    set codes = ( 0 1 2 4 8 16 32 64 128 256 511 )
  else
    set codes = ( 0 511 )
  end
  let const.n = 0
  foreach cn $codes
    alterparam code = $cn
    reset
    option temp = $tc
    tran 0.25n 70n 0 0.25n
    let tt = time
    let nb = length(tt)
    let i0 = mean(tt lt 14.9e-9)*nb - 1
    let vv = v(vc)
    let vt = $vtl
    let ix = mean(vv lt vt)*nb
    if ix > nb - 1
      echo "error: V_C does not reach $vtl V at code $cn, $tc C"
      quit 1
    end
    let tx = tt[ix-1] + (vt - vv[ix-1])*(tt[ix] - tt[ix-1])/(vv[ix] - vv[ix-1])
    let cq = 1e15*100e-6*(tx - 15.05e-9)/(vt - vv[i0])
    let const.cm[const.n] = cq
    let const.n = const.n + 1
    destroy all
    setplot const
  end
  if $tc = $tfull
    let c00 = cm[0]
    let e0 = cm[1] - cm[0]
    let e1 = cm[2] - cm[0]
    let e2 = cm[3] - cm[0]
    let e3 = cm[4] - cm[0]
    let e4 = cm[5] - cm[0]
    let e5 = cm[6] - cm[0]
    let e6 = cm[7] - cm[0]
    let e7 = cm[8] - cm[0]
    let e8 = cm[9] - cm[0]
    let c511 = cm[10]
    let c178 = c00 + e1 + e4 + e5 + e7
    set c178_full = "$&c178"
    echo "c0 $tc $&c00 $&e0 $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8 $&c511" >> params.out
  else
    let c00 = cm[0]
    let c511 = cm[1]
    echo "c0ends $tc $&c00 $&c511" >> params.out
  end
 end
end
.endc
.end
