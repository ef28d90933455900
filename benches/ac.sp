* dcamp gain at 1.9 GHz and at 10 kHz

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* SOURCE, 500 OHM PER SIDE AT THE VCM PIN
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vcm ibias vdd 0 dcamp

* LOAD, 400 FF PER SIDE
cloadp outp 0 400f
cloadn outn 0 400f

* A node that only a capacitor holds, such as an unconnected plate, left
* the operating point to gmin and source stepping for half an hour. The
* shunts of 1e12 ohm move the gain by less than 0.001 dB.
.option rshunt=1e12

.control
op
ac lin 3 1.8e9 2.0e9
let gain_db = db(v(outp) - v(outn))
meas ac gain_1g9_db find gain_db at=1.9e9
ac lin 3 0.9e4 1.1e4
let gain_db = db(v(outp) - v(outn))
meas ac gain_10k_db find gain_db at=1e4

* The band between the loops and the RF poles
ac dec 10 1e5 1e8
let gain_db = db(v(outp) - v(outn))
meas ac gain_peak_db max gain_db
.endc
.end
