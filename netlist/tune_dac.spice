.subckt tune_dac t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b pd pdb vbase vspan vtune vtune2 vdd vss

* string, taps placed from the simulated tune curve so the peak time steps by about 7 % a code;
* taps 13 to 15 are raised so that code 31 stays above 20 us at fast_hot
* a segment of r ohm is (r - 322)/3238 um long, 322 ohm being its two heads
xrs0 vbase tap0 vss rhigh w=0.5u l=30.44u b=0 ; tap 0, 198.0 mv above vbase
xrs1 tap0 tap1 vss rhigh w=0.5u l=2.74u b=0 ; tap 1, 216.4 mv
xrs2 tap1 tap2 vss rhigh w=0.5u l=2.91u b=0 ; tap 2, 235.9 mv
xrs3 tap2 tap3 vss rhigh w=0.5u l=3.08u b=0 ; tap 3, 256.5 mv
xrs4 tap3 tap4 vss rhigh w=0.5u l=3.26u b=0 ; tap 4, 278.3 mv
xrs5 tap4 tap5 vss rhigh w=0.5u l=3.46u b=0 ; tap 5, 301.4 mv
xrs6 tap5 tap6 vss rhigh w=0.5u l=3.68u b=0 ; tap 6, 325.9 mv
xrs7 tap6 tap7 vss rhigh w=0.5u l=3.93u b=0 ; tap 7, 352.0 mv
xrs8 tap7 tap8 vss rhigh w=0.5u l=4.17u b=0 ; tap 8, 379.7 mv
xrs9 tap8 tap9 vss rhigh w=0.5u l=4.45u b=0 ; tap 9, 409.2 mv
xrs10 tap9 tap10 vss rhigh w=0.5u l=4.76u b=0 ; tap 10, 440.7 mv
xrs11 tap10 tap11 vss rhigh w=0.5u l=5.08u b=0 ; tap 11, 474.3 mv
xrs12 tap11 tap12 vss rhigh w=0.5u l=5.45u b=0 ; tap 12, 510.3 mv
xrs13 tap12 tap13 vss rhigh w=0.5u l=6.64u b=0 ; tap 13, 554.0 mv
xrs14 tap13 tap14 vss rhigh w=0.5u l=7.31u b=0 ; tap 14, 602.0 mv
xrs15 tap14 tap15 vss rhigh w=0.5u l=7.92u b=0 ; tap 15, 654.0 mv
xrs16 tap15 top vss rhigh w=0.5u l=0.93u b=0 ; top segment

* string switch
xnstring vspan pdb top vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; helps the pmos at a low vspan
xpstring vspan pd top vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; about 2 mv drop at 2 ua

* tree, t0 level first
* each gate pair is below 4 kohm from 1.1 to 2.5 v at the three corners, the pmos
* carrying the upper taps when vdd is 2.7 v
xn0_0 tap0 t0b a0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_0 tap0 t0 a0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_1 tap1 t0 a0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_1 tap1 t0b a0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_2 tap2 t0b a1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_2 tap2 t0 a1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_3 tap3 t0 a1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_3 tap3 t0b a1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_4 tap4 t0b a2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_4 tap4 t0 a2 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_5 tap5 t0 a2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_5 tap5 t0b a2 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_6 tap6 t0b a3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_6 tap6 t0 a3 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_7 tap7 t0 a3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_7 tap7 t0b a3 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_8 tap8 t0b a4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_8 tap8 t0 a4 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_9 tap9 t0 a4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_9 tap9 t0b a4 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_10 tap10 t0b a5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_10 tap10 t0 a5 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_11 tap11 t0 a5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_11 tap11 t0b a5 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_12 tap12 t0b a6 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_12 tap12 t0 a6 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_13 tap13 t0 a6 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_13 tap13 t0b a6 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_14 tap14 t0b a7 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_14 tap14 t0 a7 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn0_15 tap15 t0 a7 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp0_15 tap15 t0b a7 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

xn1_0 a0 t1b b0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_0 a0 t1 b0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_1 a1 t1 b0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_1 a1 t1b b0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_2 a2 t1b b1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_2 a2 t1 b1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_3 a3 t1 b1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_3 a3 t1b b1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_4 a4 t1b b2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_4 a4 t1 b2 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_5 a5 t1 b2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_5 a5 t1b b2 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_6 a6 t1b b3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_6 a6 t1 b3 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_7 a7 t1 b3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_7 a7 t1b b3 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

xn2_0 b0 t2b c0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp2_0 b0 t2 c0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn2_1 b1 t2 c0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp2_1 b1 t2b c0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn2_2 b2 t2b c1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp2_2 b2 t2 c1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn2_3 b3 t2 c1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp2_3 b3 t2b c1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

xn3_0 c0 t3b root vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp3_0 c0 t3 root vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn3_1 c1 t3 root vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp3_1 c1 t3b root vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* output switch and clamps
xnout root pdb vtune vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as a tree switch
xpout root pd vtune vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as a tree switch
xnclamp vtune pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 1 pf to vss in 20 ns

* span bit
xnt4 vtune t4 vtune2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as a tree switch
xpt4 vtune t4b vtune2 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as a tree switch
xnclamp2 vtune2 t4b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as the vtune clamp
xnclamp2pd vtune2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as the vtune clamp

.ends tune_dac
