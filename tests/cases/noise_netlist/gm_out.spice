.subckt gm_out dp dn op on vdd vss k=1
xn2a xa dp vss vss sg13_hv_nmos w={2u*k} l=2u ng=2 ad={0.58p*k} as={0.58p*k} pd={4u*k+1.2u} ps={4u*k+1.2u}
xroa1 vdd poa vdd rppd w=0.5u l={460u/k} b=0
xpoa op ga poa vdd sg13_hv_pmos w={4u*k} l=2u ng=2 ad={1.16p*k} as={1.16p*k} pd={8u*k+1.2u} ps={8u*k+1.2u}
xg1 dp op vdd vss gm_out_group
.ends gm_out

.subckt gm_out_group dp op vdd vss
xc2a op vbnc xa vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.58p as=0.58p pd=5.2u ps=5.2u
xpoc op vbpc ra vdd sg13_hv_pmos w=4u l=1u ng=2 ad=1.16p as=1.16p pd=9.2u ps=9.2u
.ends gm_out_group
