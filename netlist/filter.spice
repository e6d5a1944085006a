.subckt filter inp inn n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* t0 reads the pins
* its odd-order error hardly reaches the output, so r_d' is 0.65 of the unit's for 0.65 of the
* output weight. That saves copy current and lowers its input noise
xt0 inp inn d0p d0n vtune vbpt vbns vdd vss gm_in cd=0.139p lrd=319u
xt0o d0p d0n n1p n1n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=7.04 ; 4.438 into n1

xs1 n1p n1n n2p n2n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss section1
xsb n2p n2n n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss biquad_b
xsa n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss biquad_a

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
* nodes between the sections
cw_inp inp vss 3.4f ; 40 um
cw_inn inn vss 3.4f ; 40 um
cw_d0p d0p vss 4.2f ; 50 um
cw_d0n d0n vss 4.2f ; 50 um
cw_n1p n1p vss 5.1f ; 60 um
cw_n1n n1n vss 5.1f ; 60 um
cw_n2p n2p vss 8.5f ; 100 um
cw_n2n n2n vss 8.5f ; 100 um
cw_n4p n4p vss 8.5f ; 100 um
cw_n4n n4n vss 8.5f ; 100 um
* n5 collects the feedforward of every section
cw_n5p n5p vss 34f ; 400 um
cw_n5n n5n vss 34f ; 400 um
* trunk of the lines along the sections
cw_vtune vtune vss 38f ; 450 um
cw_vbpt vbpt vss 38f ; 450 um
cw_vbns vbns vss 38f ; 450 um
cw_vbpc vbpc vss 38f ; 450 um
cw_vbpc1 vbpc1 vss 38f ; 450 um
cw_vbpc2 vbpc2 vss 38f ; 450 um
cw_vbpc3 vbpc3 vss 38f ; 450 um
cw_vbnc vbnc vss 38f ; 450 um
cw_vbnc1 vbnc1 vss 38f ; 450 um
cw_vbnc2 vbnc2 vss 38f ; 450 um
cw_vbnc3 vbnc3 vss 38f ; 450 um
cw_vbn vbn vss 34f ; 400 um
cw_vcm vcm vss 34f ; 400 um
.ends filter
