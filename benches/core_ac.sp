* dcamp_core gain at 1.9 GHz with ideal bias

* SUPPLY AND COMMON MODE
* vcm comes from dcamp_bias, the replica input units that the sizes file
* names, fed at its design density. The stages then carry scale times the
* unit current. The feed is drawn from vref to keep it out of idd_ma.
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xbias vcm vref 0 dcamp_bias

* SOURCE, 500 OHM PER SIDE
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn n1p n1n n2p n2n pg1p pg1n pg2p pg2n pg3p pg3n vdd 0 dcamp_core

* LOAD, 400 FF PER SIDE
cloadp outp 0 400f
cloadn outn 0 400f

* IDEAL SERVO
* Each load gate is driven so that its stage output sits at vcm. The
* 1 F capacitor holds the gate at every AC frequency of interest. The
* drive has a gain of 1000 at vcm but stays between the rails, because an
* unbounded one let the operating point settle with a load gate hundreds
* of volts high at some corners.
* The drive is an arctangent, not a tanh. A tanh of this gain is flat to
* double precision a few tens of mV from vcm, and at ff_cold Newton, gmin
* and source stepping all failed for 2 of 300 mismatch samples. The
* transient op that ngspice falls back on cannot move a gate through
* 1 Mohm into 1 F, so it returned the gates at vdd with no stage current,
* which is no DC solution. The arctangent keeps a slope at every output.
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
chold1p pg1p 0 1
chold1n pg1n 0 1
chold2p pg2p 0 1
chold2n pg2n 0 1
chold3p pg3p 0 1
chold3n pg3n 0 1

.control
* No transient op
* When Newton, gmin and source stepping fail, ngspice runs a 10 us
* transient and takes its end as the operating point. The 1 F holds barely
* move in that time. A step of 0 turns that fallback off, so a failed op is
* an error that voids the run.
optran 1 1 1 0 10u 0
op

* Servo check
* The servo holds each output within about 1 mV of vcm, and a false point
* leaves some hundreds of mV off. The run exits with code 1 above 10 mV in
* all, or when the sum cannot be formed, so that no figure comes from such
* a point.
let servo_error_mv = 1000 * (abs(v(n1p) - v(vcm)) + abs(v(n1n) - v(vcm)) + abs(v(n2p) - v(vcm)) + abs(v(n2n) - v(vcm)) + abs(v(outp) - v(vcm)) + abs(v(outn) - v(vcm)))
print servo_error_mv
let servo_held = 0
let servo_held = servo_error_mv le 10
if servo_held eq 0
  echo "servo: the outputs are not within 10 mV of vcm in all, so the operating point is false"
  quit 1
end

let idd_ma = -i(vdd) * 1000
let vcm_v = v(vcm)
let pg1_v = v(pg1p)
let pg3_v = v(pg3p)
print idd_ma vcm_v pg1_v pg3_v
ac lin 3 1.8e9 2.0e9
let gain_db = db(v(outp) - v(outn))
meas ac gain_1g9_db find gain_db at=1.9e9

* Stage by stage, for the first-order model
let input_db = db((v(inp) - v(inn)) / (v(sp) - v(sn)))
let stage1_db = db((v(n1p) - v(n1n)) / (v(inp) - v(inn)))
let stage2_db = db((v(n2p) - v(n2n)) / (v(n1p) - v(n1n)))
let stage3_db = db((v(outp) - v(outn)) / (v(n2p) - v(n2n)))
meas ac input_1g9_db find input_db at=1.9e9
meas ac stage1_1g9_db find stage1_db at=1.9e9
meas ac stage2_1g9_db find stage2_db at=1.9e9
meas ac stage3_1g9_db find stage3_db at=1.9e9

* Output noise, differential, integrated from 1 MHz up and at 1.9 GHz
noise v(outp,outn) vsp dec 20 1e6 2e10
let out_noise_rms_mv = onoise_total * 1000
print out_noise_rms_mv
noise v(outp,outn) vsp lin 2 1.9e9 1.91e9
setplot previous
let out_noise_1g9_nv = onoise_spectrum[0] * 1e9
print out_noise_1g9_nv
.endc
.end
