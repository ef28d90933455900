* dcamp_probe loop gain of each control loop, Middlebrook's double injection

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* SOURCES AT THE VCM PINS
* dcamp beside its probe twin, each from its own vcm pin. The twin's breaks
* are closed for DC, so both must rest at one operating point and give one
* gain at 1.9 GHz.
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500
vbp bp bvcm dc 0 ac 0.5
vbn bn bvcm dc 0 ac -0.5
rbp bp binp 500
rbn bn binn 500

xdut inp inn outp outn vcm ibias vdd 0 d1p g1p d1n g1n d2p g2p d2n g2n d3p g3p d3n g3n dcamp_probe
xblock binp binn boutp boutn bvcm bibias vdd 0 dcamp
ibblock vdd bibias 20u

cloadp outp 0 400f
cloadn outn 0 400f
cbloadp boutp 0 400f
cbloadn boutn 0 400f

* INJECTION
* Each break is closed by a voltage source from the drive to the gate and
* fed by a current source into the gate. One source a run carries AC.
vinj1p g1p d1p dc 0 ac 0
vinj1n g1n d1n dc 0 ac 0
vinj2p g2p d2p dc 0 ac 0
vinj2n g2n d2n dc 0 ac 0
vinj3p g3p d3p dc 0 ac 0
vinj3n g3n d3n dc 0 ac 0
iinj1p 0 g1p dc 0 ac 0
iinj1n 0 g1n dc 0 ac 0
iinj2p 0 g2p dc 0 ac 0
iinj2n 0 g2n dc 0 ac 0
iinj3p 0 g3p dc 0 ac 0
iinj3n 0 g3n dc 0 ac 0

.control
op

* PROBE AGAINST THE BLOCK
* Largest distance between the twins at the stage outputs, the sensed
* nodes and the load gates
let closed = vector(18)
let closed[0] = v(xdut.n1p) - v(xblock.n1p)
let closed[1] = v(xdut.n1n) - v(xblock.n1n)
let closed[2] = v(xdut.n2p) - v(xblock.n2p)
let closed[3] = v(xdut.n2n) - v(xblock.n2n)
let closed[4] = v(outp) - v(boutp)
let closed[5] = v(outn) - v(boutn)
let closed[6] = v(g1p) - v(xblock.pg1p)
let closed[7] = v(g1n) - v(xblock.pg1n)
let closed[8] = v(g2p) - v(xblock.pg2p)
let closed[9] = v(g2n) - v(xblock.pg2n)
let closed[10] = v(g3p) - v(xblock.pg3p)
let closed[11] = v(g3n) - v(xblock.pg3n)
let closed[12] = v(xdut.xloop1p.sense) - v(xblock.xloop1p.sense)
let closed[13] = v(xdut.xloop1n.sense) - v(xblock.xloop1n.sense)
let closed[14] = v(xdut.xloop2p.sense) - v(xblock.xloop2p.sense)
let closed[15] = v(xdut.xloop2n.sense) - v(xblock.xloop2n.sense)
let closed[16] = v(xdut.xloop3p.sense) - v(xblock.xloop3p.sense)
let closed[17] = v(xdut.xloop3n.sense) - v(xblock.xloop3n.sense)
let closed_op_mv = 1000 * vecmax(abs(closed))
print closed_op_mv

ac lin 3 1.8e9 2.0e9
let probe_db = db(v(outp) - v(outn))
let block_db = db(v(boutp) - v(boutn))
meas ac probe_1g9_db find probe_db at=1.9e9
meas ac block_1g9_db find block_db at=1.9e9
let closed_gain_db = probe_1g9_db - block_1g9_db
print closed_gain_db
alter vsp ac = 0
alter vsn ac = 0
alter vbp ac = 0
alter vbn ac = 0

* LOOP GAIN
set pm_least = 360
set ugf_most = 0
foreach loop 1p 1n 2p 2n 3p 3n
  * voltage injection: tv = -v(drive) / v(gate)
  alter vinj$loop ac = 1
  ac dec 40 1e3 1e9
  alter vinj$loop ac = 0
  let tv = -v(d$loop) / v(g$loop)
  set voltage_plot = $curplot

  * current injection: ti = -i(drive side) / i(gate side)
  alter iinj$loop ac = 1
  ac dec 40 1e3 1e9
  alter iinj$loop ac = 0
  let from_drive = -i(vinj$loop)
  let ti = -from_drive / (1 + from_drive)

  let tv = {$voltage_plot}.tv
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac ugf_hz_$loop when loop_mag=1 fall=1
  meas ac phase_$loop find loop_phase when loop_mag=1 fall=1
  let ugf_khz_$loop = ugf_hz_$loop / 1000
  let pm_deg_$loop = 180 + phase_$loop
  let loop_db = db(loop_gain)
  meas ac t10k_db_$loop find loop_db at=1e4
  print ugf_khz_$loop pm_deg_$loop
  let this_pm = pm_deg_$loop
  let this_ugf = ugf_khz_$loop
  if this_pm < $pm_least
    set pm_least = "$&this_pm"
  end
  if this_ugf > $ugf_most
    set ugf_most = "$&this_ugf"
  end
end

* The least margin and the highest crossing of the six
let pm_deg = $pm_least
let ugf_khz = $ugf_most
print pm_deg ugf_khz
.endc
.end
