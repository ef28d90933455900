* Unit devices of dcamp at the design point: gm, gds and capacitances

* BIAS
* The replica sets vcm at 28 uA/um on the 5 um unit. A diode-connected
* unit load at the same current gives the load gate voltage.
vdd vdd 0 {vdd}
iref vdd vcm 140u
xreplica vcm vcm 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
ipmos gload 0 140u
xdiode gload gload vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* DEVICES UNDER TEST
* Gate and drain sources carry the AC drive, one terminal at a time.
vgn gn 0 dc 0.6 ac 0
vdn dn 0 dc 0.6 ac 0
xn dn gn 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
vgp gp 0 dc 0.5 ac 0
vdp dp 0 dc 0.6 ac 0
xp dp gp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
vgc gc 0 dc 0.6 ac 0
vdc dc 0 dc 0.6 ac 0
xc dc gc dc 0 sg13_lv_nmos w=2.1u l=0.13u ng=1

.control
op
let vcm = v(vcm)
alter vgn dc = vcm
alter vdn dc = vcm
alter vgp dc = v(gload)
alter vdp dc = vcm
alter vgc dc = vcm
alter vdc dc = vcm
op
let id_n_ua = -i(vdn) * 1e6
let id_p_ua = i(vdp) * 1e6
let gm_n_ms = @n.xn.nsg13_lv_nmos[gm] * 1e3
let gds_n_us = @n.xn.nsg13_lv_nmos[gds] * 1e6
let gds_p_us = @n.xp.nsg13_lv_pmos[gds] * 1e6
print vcm
print v(gload)
print id_n_ua
print id_p_ua
print gm_n_ms
print gds_n_us
print gds_p_us

* Gate drive: Cgg from the gate current, Cdg from the drain current
alter vgn ac = 1
alter vgc ac = 1
ac lin 1 1.9e9 1.9e9
let w = 2 * pi * 1.9e9
let cgg_n_ff = -imag(i(vgn)) / w * 1e15
let cdg_n_ff = imag(i(vdn)) / w * 1e15
let gm_ac_ms = -real(i(vdn)) * 1e3
let cn_ff = imag(i(vdc)) / w * 1e15
print cgg_n_ff
print cdg_n_ff
print gm_ac_ms
print cn_ff

* Drain drive: Cdd of the input device, the load and the neutraliser
alter vgn ac = 0
alter vgc ac = 0
alter vdn ac = 1
alter vdp ac = 1
alter vdc ac = 1
ac lin 1 1.9e9 1.9e9
let w = 2 * pi * 1.9e9
let cdd_n_ff = -imag(i(vdn)) / w * 1e15
let cdd_p_ff = -imag(i(vdp)) / w * 1e15
let cdd_c_ff = -imag(i(vdc)) / w * 1e15
let cgd_n_ff = imag(i(vgn)) / w * 1e15
let cgd_p_ff = imag(i(vgp)) / w * 1e15
print cdd_n_ff
print cdd_p_ff
print cdd_c_ff
print cgd_n_ff
print cgd_p_ff
.endc
.end
