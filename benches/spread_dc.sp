* dcamp_core supply current with the replica fed from ibias through an up-mirror

* SUPPLY AND BIAS
* vref of the bias cell is tied to vcm, which shorts its ideal feed on
* itself, so the replica carries only what the up-mirror gives it. The
* mirror is built of 4/1 um PMOS units, one on the diode side and
* mirror_units on the output side, which must be the replica current over
* ibias (7 for one unit at 28 uA/um). make spread-check sets it from the
* sizes. The output side is one kit device with m=, so the kit draws its L
* and W once for all units, which moves the computed sigma by under 1 uA.
.param mirror_units = 7
vdd vdd 0 {vdd}
ibias pbias 0 20u
xmi pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmo feed pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={mirror_units}
vfeed feed vcm 0
xbias vcm vcm 0 dcamp_bias

* INPUTS AT VCM
rsp vcm inp 500
rsn vcm inn 500

xdut inp inn outp outn n1p n1n n2p n2n pg1p pg1n pg2p pg2n pg3p pg3n vdd 0 dcamp_core

* IDEAL SERVO
* As in core_ac, each load gate is driven so that its stage output sits at
* vcm, with a gain of 1000 at vcm and a drive that stays between the rails.
* An unbounded drive let the operating point at ff_cold settle with a load
* gate at hundreds of volts, where the gate current held the output near
* vdd and the supply drew over 17 mA. The drive is an arctangent, as in
* core_ac, because a tanh of this gain looks flat to Newton far from vcm.
bservo1p drive1p 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * (v(n1p) - v(vcm)) / {vdd})
bservo1n drive1n 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * (v(n1n) - v(vcm)) / {vdd})
bservo2p drive2p 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * (v(n2p) - v(vcm)) / {vdd})
bservo2n drive2n 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * (v(n2n) - v(vcm)) / {vdd})
bservo3p drive3p 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * (v(outp) - v(vcm)) / {vdd})
bservo3n drive3n 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * (v(outn) - v(vcm)) / {vdd})
rservo1p drive1p pg1p 1meg
rservo1n drive1n pg1n 1meg
rservo2p drive2p pg2p 1meg
rservo2n drive2n pg2n 1meg
rservo3p drive3p pg3p 1meg
rservo3n drive3n pg3n 1meg

.control
* The transient op stays on, because without hold capacitors it settles
op
let idd_ma = -i(vdd) * 1000
let vcm_v = v(vcm)
let replica_ua = i(vfeed) * 1e6

* Sum of the six outputs' distances from vcm
let servo_error_mv = 1000 * (abs(v(n1p) - v(vcm)) + abs(v(n1n) - v(vcm)) + abs(v(n2p) - v(vcm)) + abs(v(n2n) - v(vcm)) + abs(v(outp) - v(vcm)) + abs(v(outn) - v(vcm)))
print idd_ma vcm_v replica_ua servo_error_mv

* A false point leaves some outputs hundreds of mV from vcm, so the run
* exits with code 1 above 10 mV in all or without the sum
let servo_held = 0
let servo_held = servo_error_mv le 10
if servo_held eq 0
  echo "servo: the outputs are not within 10 mV of vcm in all, so the operating point is false"
  quit 1
end
.endc
.end
