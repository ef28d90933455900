* Test case: the hand-made core of wiring_hand.spice extracted with resistance, n1p and vss in pieces
.subckt dcamp_core inp inn outp outn pg1p pg1n pg2p pg2n pg3p pg3n vdd vss
Cw0 inp vss__label3xt1 2e-15
Cw1 inn vss 2.5f
Cw2 inp inn 1e-15
Cw3 inn inp 0.5f
Cw4 n1p__label0xt1 vss__label3xn2 4e-15
Cw5 vdd n1p__label0xn4 3e-15
Cw6 n1p pg1p 1e-15
Cw7 n1p__label0xt1 n1n 2e-15
Cw8 n1p n2n 1.5e-15
Cw9 n1n vss 6e-15
Cw10 n2p vss 5e-15
Cw11 n2n vss 5e-15
Cw12 n2n n2p 1e-15
Cw13 outp vss 7e-15
Cw14 outn vss 7e-15
Cw15 outp outn 500a
Cw16 n2p outp 0.25f
Cw17 n1p__label0xt1 n1p__label0xn4 9e-15
Rw0 n1p__label0xt1 n1p__label0xn4 12.5
Rw1 n1p n1p__label0xn4 3.1
X0 n1p__label0xt1 inn vss__label3xt1 vss sg13_lv_nmos w=2.5u l=0.13u
.ends dcamp_core
