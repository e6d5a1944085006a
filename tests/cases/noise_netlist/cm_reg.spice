.subckt cm_reg p n vcm vdd vss
* named like the load resistors of gm_in
xra y vcm s1 vdd sg13_hv_pmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
.ends cm_reg
