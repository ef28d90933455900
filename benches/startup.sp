* dcamp start-up from a dead supply

* SUPPLY AND BIAS
* The supply and ibias rise together in 1 us. The DC values are the
* operating point that the start-up must reach.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 20u pwl(0 0 1u 20u)

* INPUTS AT THE VCM PIN
rsp vcm inp 500
rsn vcm inn 500

xdut inp inn outp outn vcm ibias vdd 0 dcamp

cloadp outp 0 400f
cloadn outn 0 400f

.control
op
let final_p = v(outp)
let final_n = v(outn)
set final_p = "$&final_p"
set final_n = "$&final_n"

* From every node at 0 V. The run ends past the row's limit, so a late
* settling shows as late and not as settled, and an output that ends away
* from the operating point reads as the whole run, 150 us. Gear
* integration, because the trapezoidal rule stopped on a too small
* timestep in one ff_cold sample while an output fell from the rail.
* The step is held to 20 ns, because the last stage's output rises from
* the rail to vcm in about 20 ns at ff_cold, and with a 100 ns step the
* timestep collapsed there in 2 of 40 samples.
option method=gear
tran 20n 150u 0 20n uic
let error_p = abs(v(outp) - $final_p)
let error_n = abs(v(outn) - $final_n)
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let last = length(error) - 1
let end_error_mv = 1000 * error[last]
meas tran settle_s when error=0.005 fall=last
let settle_us = settle_s * 1e6
if end_error_mv > 5
  let settle_us = 150
end
print settle_us end_error_mv
.endc
.end
