.subckt gm_in inp inn dp dn vtune vbp vdd vss
xtaila ta vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=5 ad=5.8p as=5.8p pd=40.6u ps=40.6u
xm3a dp inp ta ta sg13_hv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=40.6u ps=40.6u ; pair
xrd ta tb vss rppd w=0.5u l=520u b=0
xm1a dp vcom vss vss sg13_hv_nmos w=24u l=2u ng=4
+ ad=7p as=7p pd=49u ps=49u
xra dp vcom vss rppd w=0.5u l=1180u b=0
xmt dp vtune dn vss sg13_hv_nmos w=1u l=2.2u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
* fits no group
xbleed dp vcom vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u
.ends gm_in
