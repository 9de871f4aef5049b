vco_floor: the ring starts and runs on the V-to-I's floor current alone
* VCTRL held at 0 V (through 1 kOhm): the degenerated NMOS is off and only the floor mirror of
* IB_V2I (2 uA from kdist, off while EN is low) feeds the VCO's diode. EN rises at 100 ns.
*   t_first_ns: first CK64 rising edge after EN;  f_floor_mhz: CK64 over 4 periods after 1 us
*   i_off_ua: supply current of V2I and VCO while EN is low (kdist's source off)
* Nets between blocks carry the core's estimated wire loads (spice/sibtick_wires.spice); CK64 also
* 30 fF for the phase logic's clock inputs.
.include ../spice/sibtick_wires.spice
vdd vdd 0 {vdd}
ven en0 0 pwl(0 0 100n 0 100.1n {vdd})
ren en0 en 1k
vct vct0 0 0
rct vct0 vctrl 1k
bib vdd ibv2i i = 2u*min(max((time - 100n)/20n, 0), 1)
rob vdd ibv2i 50meg
xv2i vdd 0 en vctrl ibv2i ivco sibtick_v2i
xvco vdd 0 en ivco ck sibtick_vco
cck ck 0 30f
cw_ck64 ck 0 {cw_ck64}
cw_vctrl vctrl 0 {cw_vctrl}
cw_ivco ivco 0 {cw_ivco}
.control
save ck vdd i(vdd)
tran 0.2n 2u 0 0.2n
let vh = v(vdd)[0]/2
meas tran ioff avg i(vdd) from=50n to=95n
meas tran tf when v(ck)=vh td=100n rise=1
meas tran ta when v(ck)=vh td=1u rise=1
meas tran tb when v(ck)=vh td=1u rise=5
let t_first_ns = (tf - 100n)*1e9
let f_floor_mhz = 4/(tb - ta)/1e6
let i_off_ua = -ioff*1e6
echo "t_first_ns = $&t_first_ns"
echo "f_floor_mhz = $&f_floor_mhz"
echo "i_off_ua = $&i_off_ua"
shell tclsh $ROOT/scripts/ngcpu.tcl
.endc
.end
