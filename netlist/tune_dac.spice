.subckt tune_dac t0 t0b t1 t1b t2 t2b pd pdb vbase vspan vtune vdd vss

* string, taps placed from the simulated tune curves at the three corners, each code's peak time
* about 8.4 % above the last
* the bottom segment is part rhigh. The triode device's extrapolated threshold sits 84 mV above the
* replica's at slow_cold and 18 mV below it at fast_hot, which alone would spread the seams from
* 1.02 to 1.13; the rhigh part lifts the lowest tap when cold and lowers it when hot. At 95.8 kohm
* it did too much (seams 1.067 to 1.081 at slow_cold, 1.030 to 1.048 at fast_hot) and left code 0
* 4 % under 4 us at slow_cold; at 62.3 kohm, with tap 0 5 mV lower, the seams read 1.031 to 1.069
* over the corners and code 0 peaks at 3.62 us at slow_cold (signoff sim step at each corner).
* Codes 8, 16 and 24 share tap 0, so the seams bound how far it may move
* an rppd segment of r ohm is (r - 140)/508 um long, an rhigh one (r - 320)/3238 um
xrs0h vbase bottom vss rhigh w=0.5u l=19.14u b=0 ; 62.3 kohm
xrs0p bottom tap0 vss rppd w=0.5u l=235.33u b=0 ; 119.7 kohm, tap 0 at 464 mv above vbase
xrs1 tap0 tap1 vss rppd w=0.5u l=31.26u b=0 ; tap 1, 504 mv
xrs2 tap1 tap2 vss rppd w=0.5u l=29.53u b=0 ; tap 2, 543 mv
xrs3 tap2 tap3 vss rppd w=0.5u l=31.86u b=0 ; tap 3, 585 mv
xrs4 tap3 tap4 vss rppd w=0.5u l=34.43u b=0 ; tap 4, 630 mv
xrs5 tap4 tap5 vss rppd w=0.5u l=37.31u b=0 ; tap 5, 678 mv
xrs6 tap5 tap6 vss rppd w=0.5u l=40.52u b=0 ; tap 6, 731 mv
xrs7 tap6 tap7 vss rppd w=0.5u l=49.45u b=0 ; tap 7, 795 mv
xrs8 tap7 top vss rppd w=0.5u l=34.90u b=0 ; top segment, vspan 840 mv above vbase at typical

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

xn1_0 a0 t1b b0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_0 a0 t1 b0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_1 a1 t1 b0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_1 a1 t1b b0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_2 a2 t1b b1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_2 a2 t1 b1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn1_3 a3 t1 b1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp1_3 a3 t1b b1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

xn2_0 b0 t2b c0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp2_0 b0 t2 c0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn2_1 b1 t2 c0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xp2_1 b1 t2b c0 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* output switch and clamp
xnout c0 pdb vtune vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as a tree switch
xpout c0 pd vtune vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; as a tree switch
xnclamp vtune pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 1 pf to vss in 20 ns

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_tap0 tap0 vss 1.3f ; 15 um
cw_tap1 tap1 vss 1.3f ; 15 um
cw_tap2 tap2 vss 1.3f ; 15 um
cw_tap3 tap3 vss 1.3f ; 15 um
cw_tap4 tap4 vss 1.3f ; 15 um
cw_tap5 tap5 vss 1.3f ; 15 um
cw_tap6 tap6 vss 1.3f ; 15 um
cw_tap7 tap7 vss 1.3f ; 15 um
cw_top top vss 0.85f ; 10 um
cw_a0 a0 vss 0.85f ; 10 um
cw_a1 a1 vss 0.85f ; 10 um
cw_a2 a2 vss 0.85f ; 10 um
cw_a3 a3 vss 0.85f ; 10 um
cw_b0 b0 vss 1f ; 12 um
cw_b1 b1 vss 1f ; 12 um
cw_c0 c0 vss 0.85f ; 10 um
* select lines
cw_t0 t0 vss 4.2f ; 50 um
cw_t0b t0b vss 4.2f ; 50 um
cw_t1 t1 vss 2.6f ; 30 um
cw_t1b t1b vss 2.6f ; 30 um
cw_t2 t2 vss 1.3f ; 15 um
cw_t2b t2b vss 1.3f ; 15 um
cw_pd pd vss 1.7f ; 20 um
cw_pdb pdb vss 1.7f ; 20 um
cw_vtune vtune vss 0.85f ; 10 um
cw_vbase vbase vss 0.85f ; 10 um
cw_vspan vspan vss 0.85f ; 10 um

.ends tune_dac
