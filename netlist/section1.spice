.subckt section1 n1p n1n n2p n2n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* node n1, 10 pF floating as two antiparallel halves, 0.5 pF to ground each side
xc1a n1p n1n cap_cmim w=57.7u l=57.7u
xc1b n1n n1p cap_cmim w=57.7u l=57.7u
xg1p n1p vss cap_cmim w=18.3u l=18.3u
xg1n n1n vss cap_cmim w=18.3u l=18.3u
xcm1 n1p n1n vcm vbn pdb vdd vss cm_reg

* t1 reads n1
xt1 n1p n1n d1p d1n vtune vbpt vbns vdd vss gm_in cd=0.30p
xt1d d1p d1n n1n n1p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=9.71 ; damping 3.978, crossed
xt1b d1p d1n n2p n2n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=20.39 ; 8.355 into n2
xt1f d1p d1n n5p n5n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=21.14 ; s^2 feedforward 8.665
.ends section1
