* Test case: no capacitor at all
.subckt dcamp_core inp inn outp outn pg1p pg1n pg2p pg2n pg3p pg3n vdd vss
X0 n1p inn vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends dcamp_core
