.subckt gm_out dp dn op on vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss k=1

* finger groups in thermometer order
* each span removes a share so that the output stage falls by 1.84 a span, the shares taken
* as ratios of width at one finger density, 0.455, 0.248 and 0.135, leaving 0.162 always on
xon dp dn op on ga gb vbpc vbnc vdd vss gm_out_group wk={1.07*k*0.1619} ; always on
xs1 dp dn op on ga gb vbpc1 vbnc1 vdd vss gm_out_group wk={1.07*k*0.4550} ; off from span 1
xs2 dp dn op on ga gb vbpc2 vbnc2 vdd vss gm_out_group wk={1.07*k*0.2480} ; off from span 2
xs3 dp dn op on ga gb vbpc3 vbnc3 vdd vss gm_out_group wk={1.07*k*0.1351} ; off in span 3

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
* across the four groups
cw_dp dp vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
cw_dn dn vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
cw_op op vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
cw_on on vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
cw_ga ga vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
cw_gb gb vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
cw_vbpc vbpc vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
cw_vbnc vbnc vss {0.085f*(20 + 2.1*k)} ; 20 um plus 2.1 um per unit of k
* feeds of the switched groups
cw_vbpc1 vbpc1 vss 0.85f ; 10 um
cw_vbpc2 vbpc2 vss 0.85f ; 10 um
cw_vbpc3 vbpc3 vss 0.85f ; 10 um
cw_vbnc1 vbnc1 vss 0.85f ; 10 um
cw_vbnc2 vbnc2 vss 0.85f ; 10 um
cw_vbnc3 vbnc3 vss 0.85f ; 10 um
.ends gm_out

* one group of both halves; its cascode gates switch it
* out_p = I(M2A) - mirror(I(M2B')), so the dc current into each output is zero
.subckt gm_out_group dp dn op on ga gb vbpc vbnc vdd vss wk=1 lc=3u

* current into op
* the copies run at the m1 density in moderate inversion, where the difference of the two halves
* stays linear. They are 3 um long, so the narrowest fingers are 1.5 times as wide as at 2 um and
* the gm per unit weight varies by 2.3 % between weights 5 and 23
xn2a xa dp vss vss sg13_hv_nmos w={wk*lc} l={lc} ng=2 ad={0.29u*wk*lc} as={0.29u*wk*lc} pd={2*wk*lc+1.2u} ps={2*wk*lc+1.2u} ; output copy
xc2a op vbnc xa vss sg13_hv_nmos w={2u*wk} l=1u ng=2 ad={0.58p*wk} as={0.58p*wk} pd={4u*wk+1.2u} ps={4u*wk+1.2u}
xn2bm ya dn vss vss sg13_hv_nmos w={0.5*wk*lc} l={lc} ng=1 ad={0.145u*wk*lc} as={0.145u*wk*lc} pd={wk*lc+0.6u} ps={wk*lc+0.6u} ; half-size copy feeds the mirror, same finger width
xc2bm ga vbnc ya vss sg13_hv_nmos w={1u*wk} l=1u ng=1 ad={0.29p*wk} as={0.29p*wk} pd={2u*wk+0.6u} ps={2u*wk+0.6u}
xrda vdd pda vdd rppd w=0.5u l={460u/wk} b=0 ; 0.1 V of degeneration halves the mirror noise
xpda qa ga pda vdd sg13_hv_pmos w={2u*wk} l=2u ng=1 ad={0.58p*wk} as={0.58p*wk} pd={4u*wk+0.6u} ps={4u*wk+0.6u}
xpca ga vbpc qa vdd sg13_hv_pmos w={2u*wk} l=1u ng=1 ad={0.58p*wk} as={0.58p*wk} pd={4u*wk+0.6u} ps={4u*wk+0.6u}
xroa1 vdd poa vdd rppd w=0.5u l={460u/wk} b=0 ; output resistor is two copies, so the heads match
xroa2 vdd poa vdd rppd w=0.5u l={460u/wk} b=0
xpoa ra ga poa vdd sg13_hv_pmos w={4u*wk} l=2u ng=2 ad={1.16p*wk} as={1.16p*wk} pd={8u*wk+1.2u} ps={8u*wk+1.2u} ; mirror 1:2 by fingers
xpoc op vbpc ra vdd sg13_hv_pmos w={4u*wk} l=1u ng=2 ad={1.16p*wk} as={1.16p*wk} pd={8u*wk+1.2u} ps={8u*wk+1.2u}

* current into on
xn2b xb dn vss vss sg13_hv_nmos w={wk*lc} l={lc} ng=2 ad={0.29u*wk*lc} as={0.29u*wk*lc} pd={2*wk*lc+1.2u} ps={2*wk*lc+1.2u}
xc2b on vbnc xb vss sg13_hv_nmos w={2u*wk} l=1u ng=2 ad={0.58p*wk} as={0.58p*wk} pd={4u*wk+1.2u} ps={4u*wk+1.2u}
xn2am yb dp vss vss sg13_hv_nmos w={0.5*wk*lc} l={lc} ng=1 ad={0.145u*wk*lc} as={0.145u*wk*lc} pd={wk*lc+0.6u} ps={wk*lc+0.6u}
xc2am gb vbnc yb vss sg13_hv_nmos w={1u*wk} l=1u ng=1 ad={0.29p*wk} as={0.29p*wk} pd={2u*wk+0.6u} ps={2u*wk+0.6u}
xrdb vdd pdb vdd rppd w=0.5u l={460u/wk} b=0
xpdb qb gb pdb vdd sg13_hv_pmos w={2u*wk} l=2u ng=1 ad={0.58p*wk} as={0.58p*wk} pd={4u*wk+0.6u} ps={4u*wk+0.6u}
xpcb gb vbpc qb vdd sg13_hv_pmos w={2u*wk} l=1u ng=1 ad={0.58p*wk} as={0.58p*wk} pd={4u*wk+0.6u} ps={4u*wk+0.6u}
xrob1 vdd pob vdd rppd w=0.5u l={460u/wk} b=0
xrob2 vdd pob vdd rppd w=0.5u l={460u/wk} b=0
xpob rb gb pob vdd sg13_hv_pmos w={4u*wk} l=2u ng=2 ad={1.16p*wk} as={1.16p*wk} pd={8u*wk+1.2u} ps={8u*wk+1.2u}
xpocb on vbpc rb vdd sg13_hv_pmos w={4u*wk} l=1u ng=2 ad={1.16p*wk} as={1.16p*wk} pd={8u*wk+1.2u} ps={8u*wk+1.2u}

* wire loads
* estimates from the planned route, dropped once the block is drawn
cw_dp dp vss {0.085f*(5 + 1.5*wk)} ; 5 um plus 1.5 um per unit of wk
cw_dn dn vss {0.085f*(5 + 1.5*wk)} ; 5 um plus 1.5 um per unit of wk
cw_op op vss {0.085f*(15 + 2*wk)} ; 15 um plus 2 um per unit of wk
cw_on on vss {0.085f*(15 + 2*wk)} ; 15 um plus 2 um per unit of wk
cw_ga ga vss {0.085f*(15 + 3*wk)} ; 15 um plus 3 um per unit of wk
cw_gb gb vss {0.085f*(15 + 3*wk)} ; 15 um plus 3 um per unit of wk
cw_vbpc vbpc vss {0.085f*(10 + 4*wk)} ; 10 um plus 4 um per unit of wk
cw_vbnc vbnc vss {0.085f*(10 + 3*wk)} ; 10 um plus 3 um per unit of wk
cw_xa xa vss {0.085f*(2 + 1.5*wk)} ; 2 um plus 1.5 um per unit of wk
cw_xb xb vss {0.085f*(2 + 1.5*wk)} ; 2 um plus 1.5 um per unit of wk
cw_ya ya vss {0.085f*(2 + 0.75*wk)} ; 2 um plus 0.75 um per unit of wk
cw_yb yb vss {0.085f*(2 + 0.75*wk)} ; 2 um plus 0.75 um per unit of wk
cw_qa qa vss {0.085f*(2 + 1*wk)} ; 2 um plus 1 um per unit of wk
cw_qb qb vss {0.085f*(2 + 1*wk)} ; 2 um plus 1 um per unit of wk
cw_ra ra vss {0.085f*(2 + 2*wk)} ; 2 um plus 2 um per unit of wk
cw_rb rb vss {0.085f*(2 + 2*wk)} ; 2 um plus 2 um per unit of wk
cw_pda pda vss {0.085f*(5 + 1*wk)} ; 5 um plus 1 um per unit of wk
cw_pdb pdb vss {0.085f*(5 + 1*wk)} ; 5 um plus 1 um per unit of wk
cw_poa poa vss {0.085f*(8 + 2*wk)} ; 8 um plus 2 um per unit of wk
cw_pob pob vss {0.085f*(8 + 2*wk)} ; 8 um plus 2 um per unit of wk
.ends gm_out_group
