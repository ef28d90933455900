* Single-transistor check of the device tables at a width of 20 um in 4 fingers

* The header written by the test gives the models, the temperature and the
* parameters vgs_n, vgs_p, vds and length.
.param width=20u fingers=16

vgn gn 0 dc {vgs_n} ac 0
vdn dn 0 dc {vds} ac 0
xn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng={fingers}

vgp gp 0 dc {-vgs_p} ac 0
vdp dp 0 dc {-vds} ac 0
xp dp gp 0 0 sg13_lv_pmos w={width} l={length} ng={fingers}

.control
set noaskquit
op
let id_n = -i(vdn)
let id_p = i(vdp)
let gm_n = @n.xn.nsg13_lv_nmos[gm]
let gm_p = @n.xp.nsg13_lv_pmos[gm]
echo "check nmos id $&id_n"
echo "check pmos id $&id_p"
echo "check nmos gm $&gm_n"
echo "check pmos gm $&gm_p"

* Gate drive: Cgg from the gate current, Cdg from the drain current
alter vgn ac = 1
alter vgp ac = 1
ac lin 1 1.9e9 1.9e9
let w = 2 * pi * 1.9e9
let cgg_n = -imag(i(vgn)) / w
let cgg_p = -imag(i(vgp)) / w
let cdg_n = imag(i(vdn)) / w
let cdg_p = imag(i(vdp)) / w
echo "check nmos cgg $&cgg_n"
echo "check pmos cgg $&cgg_p"
echo "check nmos cdg $&cdg_n"
echo "check pmos cdg $&cdg_p"

* Drain drive: Cdd from the drain current, Cgd from the gate current
alter vgn ac = 0
alter vgp ac = 0
alter vdn ac = 1
alter vdp ac = 1
ac lin 1 1.9e9 1.9e9
let w = 2 * pi * 1.9e9
let cdd_n = -imag(i(vdn)) / w
let cdd_p = -imag(i(vdp)) / w
let cgd_n = imag(i(vgn)) / w
let cgd_p = imag(i(vgp)) / w
echo "check nmos cdd $&cdd_n"
echo "check pmos cdd $&cdd_p"
echo "check nmos cgd $&cgd_n"
echo "check pmos cgd $&cgd_p"
.endc
.end
