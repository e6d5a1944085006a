.subckt gm_in inp inn dp dn vtune vtune2 vbp vbpc vdd vss

* tails, 5 uA a side
xtaila ta vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=5 ad=5.8p as=5.8p pd=40.6u ps=40.6u ; five pmos units
xtailb tb vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=5 ad=5.8p as=5.8p pd=40.6u ps=40.6u ; five pmos units
xcasa sa vbpc ta vdd sg13_hv_pmos w=20u l=1u ng=5 ad=5.8p as=5.8p pd=40.6u ps=40.6u ; keeps the tail out of triode at 2.7 V
xcasb sb vbpc tb vdd sg13_hv_pmos w=20u l=1u ng=5 ad=5.8p as=5.8p pd=40.6u ps=40.6u

* degenerated input pair
xm3a dp inp sa sa sg13_hv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=40.6u ps=40.6u ; 1/gm3 near 14 kohm, a tenth of r_d'
xm3b dn inn sb sb sg13_hv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=40.6u ps=40.6u
xrd sa sb vss rppd w=0.5u l=520u b=0 ; r_d 270 kohm, so r_d' = r_d/2 + 1/gm3 = 150 kohm

* differential active load
xm1a dp vcom vss vss sg13_hv_nmos w=24u l=2u ng=4 ad=7p as=7p pd=49u ps=49u ; 5 uA near 0.12 V overdrive sets the m2 density
xm1b dn vcom vss vss sg13_hv_nmos w=24u l=2u ng=4 ad=7p as=7p pd=49u ps=49u
xra dp vcom vss rppd w=0.5u l=1180u b=0 ; 600 kohm, 16 times the largest r_eff
xrb dn vcom vss rppd w=0.5u l=1180u b=0

* triode tuning devices
xmt dp vtune dn vss sg13_hv_nmos w=1u l=2.2u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u ; long, so each conductance needs more overdrive, about 0.2 v at the lowest tap
xmt2 dp vtune2 dn vss sg13_hv_nmos w=2.2u l=2.2u ng=1 ad=0.64p as=0.64p pd=5u ps=5u ; upper span, 2.2 times m_t
.ends gm_in
