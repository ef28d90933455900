* dcamp against dcamp_core with ideal bias, gain at 1.9 GHz

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* SOURCE AT THE BLOCK'S VCM PIN, ONE RESISTOR PAIR PER DEVICE
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500
rcp sp cinp 500
rcn sn cinn 500

xdut inp inn outp outn vcm ibias vdd 0 dcamp
xcore cinp cinn coutp coutn c1p c1n c2p c2n pg1p pg1n pg2p pg2n pg3p pg3n vdd 0 dcamp_core

* LOADS, 400 FF PER SIDE
cloadp outp 0 400f
cloadn outn 0 400f
ccorep coutp 0 400f
ccoren coutn 0 400f

* IDEAL SERVO
* As in core_ac, each load gate of the reference core is driven so that its
* stage output sits at the block's vcm pin, with a gain of 1000 at vcm and a
* drive that stays between the rails. The 1 F capacitors hold the gates at
* every AC frequency of interest. The drive is an arctangent, not a tanh,
* because ngspice's fallback transient op could leave the gates at vdd
* when Newton failed on a tanh's flat tails (see core_ac). The error is
* clipped at 100 V, far outside any operating point, because a first Newton
* step at ff_wcs put 1e180 V on an output and the arctangent's derivative
* overflowed, which voids the run.
bservo1p drive1p 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * min(max(v(c1p) - v(vcm), -100), 100) / {vdd})
bservo1n drive1n 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * min(max(v(c1n) - v(vcm), -100), 100) / {vdd})
bservo2p drive2p 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * min(max(v(c2p) - v(vcm), -100), 100) / {vdd})
bservo2n drive2n 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * min(max(v(c2n) - v(vcm), -100), 100) / {vdd})
bservo3p drive3p 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * min(max(v(coutp) - v(vcm), -100), 100) / {vdd})
bservo3n drive3n 0 v = {vdd} / 2 + {vdd} / pi * atan(1000 * pi * min(max(v(coutn) - v(vcm), -100), 100) / {vdd})
rservo1p drive1p pg1p 1meg
rservo1n drive1n pg1n 1meg
rservo2p drive2p pg2p 1meg
rservo2n drive2n pg2n 1meg
rservo3p drive3p pg3p 1meg
rservo3n drive3n pg3n 1meg
chold1p pg1p 0 1
chold1n pg1n 0 1
chold2p pg2p 0 1
chold2n pg2n 0 1
chold3p pg3p 0 1
chold3n pg3n 0 1

.control
* No transient op, as in core_ac, because the 1 F holds would keep a false
* point through its 10 us
optran 1 1 1 0 10u 0
op

* Distance of the reference core's six outputs from vcm, summed
let servo_error_mv = 1000 * (abs(v(c1p) - v(vcm)) + abs(v(c1n) - v(vcm)) + abs(v(c2p) - v(vcm)) + abs(v(c2n) - v(vcm)) + abs(v(coutp) - v(vcm)) + abs(v(coutn) - v(vcm)))
print servo_error_mv

* A false reference point leaves some outputs hundreds of mV from vcm, so
* the run exits with code 1 above 10 mV in all or without the sum, and
* gives no loss
let servo_held = 0
let servo_held = servo_error_mv le 10
if servo_held eq 0
  echo "servo: the reference core's outputs are not within 10 mV of vcm in all, so its operating point is false"
  quit 1
end

ac lin 3 1.8e9 2.0e9
let block_db = db(v(outp) - v(outn))
let core_db = db(v(coutp) - v(coutn))
meas ac gain_block_db find block_db at=1.9e9
meas ac gain_core_db find core_db at=1.9e9
let loss_db = gain_core_db - gain_block_db
print loss_db
.endc
.end
