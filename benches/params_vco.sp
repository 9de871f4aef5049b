* params_vco - part of the parameter deck (benches/params.sp): CK64 against VCTRL at each temperature
*
* The circuit of benches/vco_tune.sp (sibtick_v2i drives sibtick_vco; CK64 loaded with 30 fF and
* its wire). Shortened: instead of eleven runs of 700 ns at fixed VCTRL, one run a temperature:
* VCTRL (through 1 kOhm) steps 0.45, 0.55, 0.65 V (EN rises at 10 ns; the first level holds 300 ns,
* for the ring's start at its floor current, the others 150 ns), then rises linearly from 0.65 V at
* 600 ns to 1.45 V at 920 ns (2.5 V/us, about 4% of f per CK64 period at 64 MHz). A point is one
* CK64 period: on a step, the first after 150 ns (first level) or 20 ns (the others), at the
* step's VCTRL; on the ramp, the first after it passes 0.75, 0.85, 1.00, 1.20, 1.40 V, against
* VCTRL at the period's middle (the ring lags the ramp: at tt, 27 C, 1.4% below vco_tune's curve at
* 0.79 V). Steps of at most 0.4 ns (vco_tune.sp: 0.1 ns). The lowest point reaches below the lowest
* lock met (code 511 at ff_hot, 125 C: about 0.52 V); the model holds the end points beyond. The
* model uses the curve for the loop's dynamics and for reaching the lock (f_lock itself does not
* depend on it). Appends
*   vco TEMP N vctrl_1 fck_1 ... vctrl_N fck_N     (V, MHz, VCTRL ascending)
* to params.out in the run folder.
.include ../spice/sibtick_wires.spice
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 10n 0 10.1n {vdd})
ren en0 en 1k
vct vct0 0 pwl(0 0.45 300n 0.45 300.1n 0.55 450n 0.55 450.1n 0.65 600n 0.65 920n 1.45)
rct vct0 vctrl 1k
iv2i vdd ibv2i 2u
rov2i vdd ibv2i 50meg
xv2i vdd 0 en vctrl ibv2i ivco sibtick_v2i
xvco vdd 0 en ivco ck sibtick_vco
cck ck 0 30f
cw_ck64 ck 0 {cw_ck64}
cw_vctrl vctrl 0 {cw_vctrl}
cw_ivco ivco 0 {cw_ivco}

.control
set num_threads=1
if $?ptemps = 0
  set ptemps = ( -40 0 27 85 125 )
end
save ck vdd
foreach tc $ptemps
  reset
  option temp = $tc
  tran 0.1n 950n 0 0.4n
  let vh = v(vdd)[0]/2
  set line = ""
  let np = 0
  foreach lv 0.45 0.55 0.65
    let td = 150e-9
    if $lv > 0.5
      let td = 20e-9 + 300e-9 + ($lv - 0.55)*1.5e-6
    end
    meas tran ta when v(ck)=vh td=$&td rise=1
    meas tran tb when v(ck)=vh td=$&td rise=2
    let fm = 1e-6/(tb - ta)
    set line = "$line $lv $&fm"
    let np = np + 1
  end
  foreach vt 0.75 0.85 1.00 1.20 1.40
    let td = 600e-9 + ($vt - 0.65)/2.5e6
    meas tran ta when v(ck)=vh td=$&td rise=1
    meas tran tb when v(ck)=vh td=$&td rise=2
    let vm = 0.65 + ((ta + tb)/2 - 600e-9)*2.5e6
    let fm = 1e-6/(tb - ta)
    set line = "$line $&vm $&fm"
    let np = np + 1
  end
  echo "vco $tc $&np$line" >> params.out
  destroy all
end
.endc
.end
