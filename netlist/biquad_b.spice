.subckt biquad_b n2p n2n n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* node n2
* 1.3 pF to ground each side for the regulator at twice the drive, the floating pair 0.4 pF
* smaller, so the differential capacitance stays 10.26 pF
xc2a n2p n2n cap_cmim w=56.54u l=56.54u
xc2b n2n n2p cap_cmim w=56.54u l=56.54u
xg2p n2p vss cap_cmim w=29.4u l=29.4u
xg2n n2n vss cap_cmim w=29.4u l=29.4u
xcm2 n2p n2n vcm vbn pdb vdd vss cm_reg drive=2

* node n3
xc3a n3p n3n cap_cmim w=57.7u l=57.7u
xc3b n3n n3p cap_cmim w=57.7u l=57.7u
xg3p n3p vss cap_cmim w=18.3u l=18.3u
xg3n n3n vss cap_cmim w=18.3u l=18.3u
xcm3 n3p n3n vcm vbn pdb vdd vss cm_reg

* t2 reads n2
xt2 n2p n2n d2p d2n vtune vbpt vbns vdd vss gm_in cd=0.31p
xt2d d2p d2n n2n n2p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=17.75 ; damping 7.276, crossed
xt2i d2p d2n n3p n3n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=5.05 ; 2.068 into n3
xt2a d2p d2n n4p n4n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=9.84 ; 4.034 into n4, n4 scaled to 0.8
xt2f d2p d2n n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=23.45 ; s and s^2 feedforward -9.609, crossed

* t3 reads n3
* n3 swings least, so r_d' is 0.55 of the unit's for 0.55 of the weights
xt3 n3p n3n d3p d3n vtune vbpt vbns vdd vss gm_in cd=0.277p lrd=260u
xt3b d3p d3n n2n n2p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=11.21 ; -8.357 into n2, crossed
xt3f d3p d3n n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=11.63 ; s^2 feedforward -8.667, crossed

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
* nodes
cw_n2p n2p vss 13f ; 150 um
cw_n2n n2n vss 13f ; 150 um
cw_n3p n3p vss 13f ; 150 um
cw_n3n n3n vss 13f ; 150 um
cw_d2p d2p vss 14f ; 160 um
cw_d2n d2n vss 14f ; 160 um
cw_d3p d3p vss 8.5f ; 100 um
cw_d3n d3n vss 8.5f ; 100 um
cw_n4p n4p vss 5.1f ; 60 um
cw_n4n n4n vss 5.1f ; 60 um
cw_n5p n5p vss 10f ; 120 um
cw_n5n n5n vss 10f ; 120 um
* lines
cw_vtune vtune vss 10f ; 120 um
cw_vbpt vbpt vss 10f ; 120 um
cw_vbns vbns vss 10f ; 120 um
cw_vbpc vbpc vss 19f ; 220 um
cw_vbpc1 vbpc1 vss 19f ; 220 um
cw_vbpc2 vbpc2 vss 19f ; 220 um
cw_vbpc3 vbpc3 vss 19f ; 220 um
cw_vbnc vbnc vss 19f ; 220 um
cw_vbnc1 vbnc1 vss 19f ; 220 um
cw_vbnc2 vbnc2 vss 19f ; 220 um
cw_vbnc3 vbnc3 vss 19f ; 220 um
cw_vbn vbn vss 10f ; 120 um
cw_vcm vcm vss 10f ; 120 um
.ends biquad_b
