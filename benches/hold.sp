* dcamp holding its operating point after a small differential step

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* SOURCE, 500 OHM PER SIDE AT THE VCM PIN
* A step of 1 uV, 0.5 uV a side, at 0.5 us
vsp sp vcm dc 0 pwl(0 0 0.5u 0 0.501u 0.5u)
vsn sn vcm dc 0 pwl(0 0 0.5u 0 0.501u -0.5u)
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vcm ibias vdd 0 dcamp

* LOAD, 400 FF PER SIDE
cloadp outp 0 400f
cloadn outn 0 400f

.control
* From the operating point. The loops' cycles lie at 2 to 5 MHz, so a
* 5 ns step takes 40 points a period at the fastest.
tran 5n 20u 0 5n
let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let diff_mv = 1000 * (v(outp) - v(outn))
meas tran cm_high MAX cm_mv from=10u to=20u
meas tran cm_low MIN cm_mv from=10u to=20u
meas tran diff_high MAX diff_mv from=10u to=20u
meas tran diff_low MIN diff_mv from=10u to=20u

* The CM error farthest from vcm, with its sign
let hold_cm_mv = cm_high
if abs(cm_low) > abs(cm_high)
  let hold_cm_mv = cm_low
end
let hold_diff_mv = diff_high - diff_low
print hold_cm_mv hold_diff_mv
.endc
.end
