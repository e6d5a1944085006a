.subckt cm_reg p n vcm vbn vdd vss

* local pmos reference
xref rg vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u ; one nmos unit, 1 uA
xdio rg rg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; long, matches the node sources

* sense pairs, tails of 1 uA
xtl1 s1 rg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xtl2 s2 rg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xsa vss p s1 vdd sg13_hv_pmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; long, so the full correction range comes with a lower loop bandwidth
xra y vcm s1 vdd sg13_hv_pmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
xsb vss n s2 vdd sg13_hv_pmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
xrb y vcm s2 vdd sg13_hv_pmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u

* correction into the nodes
xdy y y vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; 1 uA at balance
xkp pm y vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; 1 uA at balance, up to 2 uA
xkp2 p y pm vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; stacked for output resistance
xkn nm y vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xkn2 n y nm vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xsp1 qp rg vdd vdd sg13_hv_pmos w=8u l=8u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u ; 1 uA, cancels the sink at balance
xsp2 p rg qp vdd sg13_hv_pmos w=8u l=8u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u
xsn1 qn rg vdd vdd sg13_hv_pmos w=8u l=8u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u
xsn2 n rg qn vdd sg13_hv_pmos w=8u l=8u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_p p vss 1.7f ; 20 um
cw_n n vss 1.7f ; 20 um
cw_rg rg vss 3.4f ; 40 um
cw_y y vss 3f ; 35 um
cw_s1 s1 vss 0.85f ; 10 um
cw_s2 s2 vss 0.85f ; 10 um
cw_vcm vcm vss 0.85f ; 10 um
.ends cm_reg
