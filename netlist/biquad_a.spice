.subckt biquad_a n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* node n4
* n4 swings 0.8 times the level its coefficients gave, 0.38 V peak differential at 1 Vpp out:
* t4's output copies read it, and at the first tap of the slowest span their odd-order error set
* THD at the 20 us code (0.74 % at typical, code 24). t4's output weight is 1.25 times larger and
* the weights into n4 0.8 times, which takes code 24 to 0.61 % for about 5 % more output noise
xc4a n4p n4n cap_cmim w=57.7u l=57.7u
xc4b n4n n4p cap_cmim w=57.7u l=57.7u
xg4p n4p vss cap_cmim w=18.3u l=18.3u
xg4n n4n vss cap_cmim w=18.3u l=18.3u
xcm4 n4p n4n vcm vbn pdb vdd vss cm_reg

* node n5
xc5a n5p n5n cap_cmim w=57.7u l=57.7u
xc5b n5n n5p cap_cmim w=57.7u l=57.7u
xg5p n5p vss cap_cmim w=18.3u l=18.3u
xg5n n5n vss cap_cmim w=18.3u l=18.3u
xcm5 n5p n5n vcm vbn pdb vdd vss cm_reg

* t4 reads n4
xt4 n4p n4n d4p d4n vtune vbpt vbns vdd vss gm_in cd=0.19p
xt4o d4p d4n n5p n5n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=24.70 ; 10.121 into n5, n4 scaled to 0.8

* t5 reads n5
xt5 n5p n5n d5p d5n vtune vbpt vbns vdd vss gm_in cd=0.17p
xt5d d5p d5n n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=12.56 ; damping 5.146, crossed
xt5b d5p d5n n4n n4p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=5.90 ; -2.417 into n4 (scaled to 0.8), crossed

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
