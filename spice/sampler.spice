* ADC sampler load, benches only
.subckt sampler in_p in_n vss
* W: 50 fF of gate at 0.8 to 1.2 V (1.6 fF/um at L 0.13)
XMp vss in_p vss vss sg13_lv_nmos w=31u l=0.13u ng=6
XMn vss in_n vss vss sg13_lv_nmos w=31u l=0.13u ng=6
.ends
