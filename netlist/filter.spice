.subckt filter inp inn n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* t0 reads the pins
xt0 inp inn d0p d0n vtune vbpt vbns vdd vss gm_in cd=0.13p
xt0o d0p d0n n1p n1n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=10.83 ; 4.438 into n1

xs1 n1p n1n n2p n2n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss section1
xsb n2p n2n n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss biquad_b
xsa n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss biquad_a
.ends filter
