* dcamp supply current, output common mode and offset

* SUPPLY AND BIAS
* ibias is drawn from vdd, so idd_ma holds it
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* INPUTS AT THE VCM PIN
rsp vcm inp 500
rsn vcm inn 500

xdut inp inn outp outn vcm ibias vdd 0 dcamp

.control
op
let idd_ma = -i(vdd) * 1000
let vcm_v = v(vcm)
let vcm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let vos_mv = 1000 * (v(outp) - v(outn))
print idd_ma vcm_v vcm_err_mv vos_mv

* Every stage's common mode, so that a stage resting at a rail is seen
let vcm_err1_mv = 1000 * ((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
let vcm_err2_mv = 1000 * ((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
let vos1_mv = 1000 * (v(xdut.n1p) - v(xdut.n1n))
let vos2_mv = 1000 * (v(xdut.n2p) - v(xdut.n2n))
print vcm_err1_mv vcm_err2_mv vos1_mv vos2_mv

* Load gates, which the loops' amplifiers must reach
let gates = vector(6)
let gates[0] = v(xdut.pg1p)
let gates[1] = v(xdut.pg1n)
let gates[2] = v(xdut.pg2p)
let gates[3] = v(xdut.pg2n)
let gates[4] = v(xdut.pg3p)
let gates[5] = v(xdut.pg3n)
let gate_low_v = vecmin(gates)
let gate_high_v = vecmax(gates)
print gate_low_v gate_high_v
.endc
.end
