.subckt section1 n1p n1n n2p n2n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* node n1, 10 pF floating as two antiparallel halves, 0.5 pF to ground each side
xc1a n1p n1n cap_cmim w=57.7u l=57.7u
xc1b n1n n1p cap_cmim w=57.7u l=57.7u
xg1p n1p vss cap_cmim w=18.3u l=18.3u
xg1n n1n vss cap_cmim w=18.3u l=18.3u
xcm1 n1p n1n vcm vbn pdb vdd vss cm_reg

* t1 reads n1
* r_d' at 0.9 of the unit's and the weights 0.9 times, for copy current spent on t4 and t5
xt1 n1p n1n d1p d1n vtune vbpt vbns vdd vss gm_in cd=0.304p lrd=465u
xt1d d1p d1n n1n n1p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=8.74 ; damping 3.978, crossed
xt1b d1p d1n n2p n2n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=18.35 ; 8.355 into n2
xt1f d1p d1n n5p n5n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=19.03 ; s^2 feedforward 8.665

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
* nodes
cw_n1p n1p vss 13f ; 150 um
cw_n1n n1n vss 13f ; 150 um
cw_d1p d1p vss 10f ; 120 um
cw_d1n d1n vss 10f ; 120 um
cw_n2p n2p vss 4.2f ; 50 um
cw_n2n n2n vss 4.2f ; 50 um
cw_n5p n5p vss 4.2f ; 50 um
cw_n5n n5n vss 4.2f ; 50 um
* lines
cw_vtune vtune vss 5.1f ; 60 um
cw_vbpt vbpt vss 5.1f ; 60 um
cw_vbns vbns vss 5.1f ; 60 um
cw_vbpc vbpc vss 13f ; 150 um
cw_vbpc1 vbpc1 vss 13f ; 150 um
cw_vbpc2 vbpc2 vss 13f ; 150 um
cw_vbpc3 vbpc3 vss 13f ; 150 um
cw_vbnc vbnc vss 13f ; 150 um
cw_vbnc1 vbnc1 vss 13f ; 150 um
cw_vbnc2 vbnc2 vss 13f ; 150 um
cw_vbnc3 vbnc3 vss 13f ; 150 um
cw_vbn vbn vss 5.1f ; 60 um
cw_vcm vcm vss 5.1f ; 60 um
.ends section1
