* Test case: wiring linear in the stage scales 8 4 12
.subckt dcamp_core inp inn outp outn pg1p pg1n pg2p pg2n pg3p pg3n vdd vss
Cw0 inp vss 3.8f
Cw1 inn vss 3.6f
Cw2 n1p vss 18f
Cw3 n1p vdd 1f
Cw4 n1n vss 18f
Cw5 n1n vdd 1f
Cw6 n2p vss 10f
Cw7 vdd n2p 0.5f
Cw8 n2n vss 10f
Cw9 vdd n2n 0.5f
Cw10 outp vss 20.3f
Cw11 outp pg3p 0.2f
Cw12 outn vss 20.3f
Cw13 outn pg3n 0.2f
Cw14 inp inn 0.6f
Cw15 n1p n1n 2f
Cw16 n2n n2p 2.25f
Cw17 outp outn 0.9f
Cw18 inp n1n 1.5f
Cw19 inn n1p 1.5f
Cw20 n1p n2n 1f
Cw21 n1n n2p 1f
Cw22 n2p outn 1f
Cw23 n2n outp 1f
X0 n1p inn vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends dcamp_core
