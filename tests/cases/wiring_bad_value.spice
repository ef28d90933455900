* Test case: a capacitance with an unknown suffix
.subckt dcamp_core inp inn outp outn pg1p pg1n pg2p pg2n pg3p pg3n vdd vss
Cw0 inp vss 2e-15
Cw1 inn vss 2.5f
Cw2 inp inn 1e-15
Cw3 inn inp 0.5f
Cw4 n1p vss 4e-15
Cw5 vdd n1p 3e-15
Cw6 n1p pg1p 1e-15
Cw7 n1p n1n 2e-15
Cw8 n1p n2n 1.5e-15
Cw9 n1n vss 6e-15
Cw10 n2p vss 5e-15
Cw11 n2n vss 5e-15
Cw12 n2n n2p 1e-15
Cw13 outp vss 7e-15
Cw14 outn vss 7e-15
Cw15 outp outn 500a
Cw16 n2p outp 0.25x
X0 n1p inn vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends dcamp_core
