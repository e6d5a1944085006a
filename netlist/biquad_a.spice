.subckt biquad_a n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* node n4
* n4 swings 0.8 times the level its coefficients gave, 0.38 V peak differential at 1 Vpp out,
* which shortens t4's load swing: the weights into n4 are 0.8 times and t4's 1.25 times
* 1.3 pF to ground each side for the regulator at twice the drive, as on n2 and n5
xc4a n4p n4n cap_cmim w=56.54u l=56.54u
xc4b n4n n4p cap_cmim w=56.54u l=56.54u
xg4p n4p vss cap_cmim w=29.4u l=29.4u
xg4n n4n vss cap_cmim w=29.4u l=29.4u
xcm4 n4p n4n vcm vbn pdb vdd vss cm_reg drive=2

* node n5
xc5a n5p n5n cap_cmim w=56.54u l=56.54u
xc5b n5n n5p cap_cmim w=56.54u l=56.54u
xg5p n5p vss cap_cmim w=29.4u l=29.4u
xg5n n5n vss cap_cmim w=29.4u l=29.4u
xcm5 n5p n5n vcm vbn pdb vdd vss cm_reg drive=2

* t4 reads n4
* t4 and t5 set most of the third harmonic at the lowest taps. Their loads run at half r_eff
* with r_d' at 0.75 of the unit's, so the load swings two thirds as far on 1.5 times the weights
xt4 n4p n4n d4p d4n vtune vbpt vbns vdd vss gm_in cd=0.198p lrd=378u nt=2
xt4o d4p d4n n5p n5n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=37.05 ; 10.121 into n5, n4 scaled to 0.8

* t5 reads n5
xt5 n5p n5n d5p d5n vtune vbpt vbns vdd vss gm_in cd=0.177p lrd=378u nt=2
xt5d d5p d5n n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=18.84 ; damping 5.146, crossed
xt5b d5p d5n n4n n4p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=8.85 ; -2.417 into n4 (scaled to 0.8), crossed

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
* nodes
cw_n4p n4p vss 13f ; 150 um
cw_n4n n4n vss 13f ; 150 um
cw_n5p n5p vss 15f ; 180 um
cw_n5n n5n vss 15f ; 180 um
cw_d4p d4p vss 4.2f ; 50 um
cw_d4n d4n vss 4.2f ; 50 um
cw_d5p d5p vss 7.7f ; 90 um
cw_d5n d5n vss 7.7f ; 90 um
* lines
cw_vtune vtune vss 8.5f ; 100 um
cw_vbpt vbpt vss 8.5f ; 100 um
cw_vbns vbns vss 8.5f ; 100 um
cw_vbpc vbpc vss 13f ; 150 um
cw_vbpc1 vbpc1 vss 13f ; 150 um
cw_vbpc2 vbpc2 vss 13f ; 150 um
cw_vbpc3 vbpc3 vss 13f ; 150 um
cw_vbnc vbnc vss 13f ; 150 um
cw_vbnc1 vbnc1 vss 13f ; 150 um
cw_vbnc2 vbnc2 vss 13f ; 150 um
cw_vbnc3 vbnc3 vss 13f ; 150 um
cw_vbn vbn vss 8.5f ; 100 um
cw_vcm vcm vss 8.5f ; 100 um
.ends biquad_a
