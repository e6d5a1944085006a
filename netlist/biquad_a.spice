.subckt biquad_a n4p n4n n5p n5n vtune vbpt vbns vbpc vbpc1 vbpc2 vbpc3 vbn vbnc vbnc1 vbnc2 vbnc3 vcm pdb vdd vss

* node n4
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
xt4 n4p n4n d4p d4n vtune vbpt vbns vdd vss gm_in cd=0.17p
xt4o d4p d4n n5p n5n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=19.76 ; 8.097 into n5

* t5 reads n5
xt5 n5p n5n d5p d5n vtune vbpt vbns vdd vss gm_in cd=0.17p
xt5d d5p d5n n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=12.56 ; damping 5.146, crossed
xt5b d5p d5n n4n n4p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd vss gm_out k=7.37 ; -3.021 into n4, crossed
.ends biquad_a
