vco_tune: VCO frequency against VCTRL through the V-to-I, and K' at the typical code's lock
* sibtick_v2i drives sibtick_vco; CK64 loaded with 30 fF (phase logic clock pins and a buffer).
* VCTRL is stepped from 0.4 V to 1.4 V; at each point f is measured over 4 CK64 periods after
* 200 ns. The typical code locks CK64 at 50 MHz (-40 C), 64 MHz (27 C), 86 MHz (125 C); f_typ is
* the quadratic through these three, at the run's temperature. vctrl_lock_v interpolates the curve
* at f_typ, kprime_per_v = (1/f) df/dVCTRL there, and f_code0 / f_code511 (x1.35, x0.67 of f_typ)
* give VCTRL and K' at the array's ends. i_lock_ua: supply current of V2I and VCO at the lock point.
* Nets between blocks carry the core's estimated wire loads (spice/sibtick_wires.spice); CK64 also
* 30 fF for the phase logic's clock inputs.
.include ../spice/sibtick_wires.spice
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 20n 0 20.1n {vdd})
ren en0 en 1k
vct vct0 0 0.9
rct vct0 vctrl 1k
iv2i vdd ibv2i 2u
rov2i vdd ibv2i 50meg
xv2i vdd 0 en vctrl ibv2i ivco sibtick_v2i
xvco vdd 0 en ivco ck sibtick_vco
cck ck 0 30f
cw_ck64 ck 0 {cw_ck64}
cw_vctrl vctrl 0 {cw_vctrl}
cw_ivco ivco 0 {cw_ivco}
* the run temperature as a node, for the control section
btc tc 0 v = temper
.control
save ck i(vdd) vdd tc
let vlist = vector(11)*0.1 + 0.4
let flist = vector(11)*0
let ilist = vector(11)*0
let k = 0
while k < 11
  alter vct dc = vlist[k]
  tran 0.1n 700n 0 0.1n
  let vh = v(vdd)[0]/2
  meas tran t1 when v(ck)=vh td=200n rise=1
  meas tran t2 when v(ck)=vh td=200n rise=5
  meas tran iv avg i(vdd) from=200n to=700n
  let flist[k] = 4/(t2 - t1)
  let ilist[k] = -iv
  let mv = 1000*vlist[k]
  let fm = flist[k]/1e6
  echo "f_mhz_at_$&mv = $&fm"
  let t1 = 0
  let t2 = 1e-3
  let tcel = v(tc)[0]
  let k = k + 1
end
let ftyp = 58.2565281e6 + 0.210179160e6*tcel + 9.41489214e1*tcel^2
* lock points by linear interpolation on the curve
let targets = vector(3)
let targets[0] = ftyp
let targets[1] = 1.35*ftyp
let targets[2] = 0.67*ftyp
let m = 0
while m < 3
  let vl = -1
  let kp = 0
  let il = 0
  let k = 0
  while k < 10
    if (flist[k] <= targets[m]) & (flist[k+1] > targets[m])
      let s = (flist[k+1] - flist[k])/0.1
      let vl = vlist[k] + (targets[m] - flist[k])/s
      let kp = s/targets[m]
      let il = 1e6*(ilist[k] + (ilist[k+1] - ilist[k])*(vl - vlist[k])/0.1)
    end
    let k = k + 1
  end
  if m = 0
    echo "vctrl_lock_v = $&vl"
    echo "kprime_per_v = $&kp"
    echo "i_lock_ua = $&il"
  end
  if m = 1
    echo "vctrl_code0_v = $&vl"
    echo "kprime_code0_per_v = $&kp"
  end
  if m = 2
    echo "vctrl_code511_v = $&vl"
    echo "kprime_code511_per_v = $&kp"
  end
  let m = m + 1
end
let ftyp_mhz = ftyp/1e6
echo "f_typ_mhz = $&ftyp_mhz"
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
