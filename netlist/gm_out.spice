.subckt gm_out dp dn op on vbpc vbnc vdd vss k=1

* current into op
xn2a xa dp vss vss sg13_hv_nmos w={2u*k} l=2u ng=2 ad={0.58p*k} as={0.58p*k} pd={4u*k+1.2u} ps={4u*k+1.2u} ; weight k, two fingers of the mirror copy
xc2a op vbnc xa vss sg13_hv_nmos w={2u*k} l=1u ng=2 ad={0.58p*k} as={0.58p*k} pd={4u*k+1.2u} ps={4u*k+1.2u}
xn2bm ya dn vss vss sg13_hv_nmos w={1u*k} l=2u ng=1 ad={0.29p*k} as={0.29p*k} pd={2u*k+0.6u} ps={2u*k+0.6u} ; half-size copy feeds the mirror
xc2bm ga vbnc ya vss sg13_hv_nmos w={1u*k} l=1u ng=1 ad={0.29p*k} as={0.29p*k} pd={2u*k+0.6u} ps={2u*k+0.6u}
xrda vdd pda vdd rppd w=0.5u l={460u/k} b=0 ; 0.1 V of degeneration halves the mirror noise
xpda qa ga pda vdd sg13_hv_pmos w={2u*k} l=2u ng=1 ad={0.58p*k} as={0.58p*k} pd={4u*k+0.6u} ps={4u*k+0.6u}
xpca ga vbpc qa vdd sg13_hv_pmos w={2u*k} l=1u ng=1 ad={0.58p*k} as={0.58p*k} pd={4u*k+0.6u} ps={4u*k+0.6u}
xroa1 vdd poa vdd rppd w=0.5u l={460u/k} b=0 ; output resistor is two copies, so the heads match
xroa2 vdd poa vdd rppd w=0.5u l={460u/k} b=0
xpoa ra ga poa vdd sg13_hv_pmos w={4u*k} l=2u ng=2 ad={1.16p*k} as={1.16p*k} pd={8u*k+1.2u} ps={8u*k+1.2u} ; mirror 1:2 by fingers
xpoc op vbpc ra vdd sg13_hv_pmos w={4u*k} l=1u ng=2 ad={1.16p*k} as={1.16p*k} pd={8u*k+1.2u} ps={8u*k+1.2u}

* current into on
xn2b xb dn vss vss sg13_hv_nmos w={2u*k} l=2u ng=2 ad={0.58p*k} as={0.58p*k} pd={4u*k+1.2u} ps={4u*k+1.2u}
xc2b on vbnc xb vss sg13_hv_nmos w={2u*k} l=1u ng=2 ad={0.58p*k} as={0.58p*k} pd={4u*k+1.2u} ps={4u*k+1.2u}
xn2am yb dp vss vss sg13_hv_nmos w={1u*k} l=2u ng=1 ad={0.29p*k} as={0.29p*k} pd={2u*k+0.6u} ps={2u*k+0.6u}
xc2am gb vbnc yb vss sg13_hv_nmos w={1u*k} l=1u ng=1 ad={0.29p*k} as={0.29p*k} pd={2u*k+0.6u} ps={2u*k+0.6u}
xrdb vdd pdb vdd rppd w=0.5u l={460u/k} b=0
xpdb qb gb pdb vdd sg13_hv_pmos w={2u*k} l=2u ng=1 ad={0.58p*k} as={0.58p*k} pd={4u*k+0.6u} ps={4u*k+0.6u}
xpcb gb vbpc qb vdd sg13_hv_pmos w={2u*k} l=1u ng=1 ad={0.58p*k} as={0.58p*k} pd={4u*k+0.6u} ps={4u*k+0.6u}
xrob1 vdd pob vdd rppd w=0.5u l={460u/k} b=0
xrob2 vdd pob vdd rppd w=0.5u l={460u/k} b=0
xpob rb gb pob vdd sg13_hv_pmos w={4u*k} l=2u ng=2 ad={1.16p*k} as={1.16p*k} pd={8u*k+1.2u} ps={8u*k+1.2u}
xpocb on vbpc rb vdd sg13_hv_pmos w={4u*k} l=1u ng=2 ad={1.16p*k} as={1.16p*k} pd={8u*k+1.2u} ps={8u*k+1.2u}
.ends gm_out
