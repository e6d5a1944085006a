.subckt enable pd vbp vbnc vbnc1 vbnc2 vbnc3 vbpc1 vbpc2 vbpc3 fbnc fbnc1 fbnc2 fbnc3 fbpc1 fbpc2 fbpc3 vdd vss

* release ramp
* it starts when vbp conducts. The output copies' cascode lines follow it a threshold below, so
* they stay at vss until the tune references have reached their taps (about 12 us at typical) and
* then rise over about 3 us, slowly enough for the pmos mirrors to keep up with the nmos copies.
* No loop of the filter closes while vtune is still low
xramp_src ramp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; a quarter unit
xramp_cap ramp vss cap_cmim w=36.5u l=36.5u ; 2 pf, 0.13 V/us
xramp_reset ramp pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch

* gated cascode lines
* each pass device follows the ramp, then closes as a switch once the ramp is above its line
xg0_pass vbnc ramp fbnc vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xg0_off fbnc pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xg1_pass vbnc1 ramp g1 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xg1_off fbnc1 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xg2_pass vbnc2 ramp g2 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xg2_off fbnc2 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xg3_pass vbnc3 ramp g3 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xg3_off fbnc3 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* span edges
* a group switched by TUNE3 or TUNE4 turns on and off over about 2 us, with its nmos and pmos
* cascode lines together, so the common-mode loops can follow. Each resistor is sized against the
* cascode gate area of its group. The pmos side has twice the area and 0.43 to 0.46 times the
* nmos resistance, found by span-switch runs at typical, because its cascodes cut off after a larger
* step of their gate
xrn1 g1 fbnc1 vss rhigh w=0.5u l=243.9u b=0 ; 0.79 mohm, group 1 (0.455)
xrn2 g2 fbnc2 vss rhigh w=0.5u l=447.7u b=0 ; 1.45 mohm, group 2 (0.248)
xrn3 g3 fbnc3 vss rhigh w=0.5u l=824.5u b=0 ; 2.67 mohm, group 3 (0.135)
xrp1 vbpc1 fbpc1 vss rhigh w=0.5u l=104.9u b=0 ; 0.34 mohm
xrp2 vbpc2 fbpc2 vss rhigh w=0.5u l=191.4u b=0 ; 0.62 mohm
xrp3 vbpc3 fbpc3 vss rhigh w=0.5u l=379.8u b=0 ; 1.23 mohm

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_ramp ramp vss 5.1f ; 60 um
cw_pd pd vss 2.6f ; 30 um
.ends enable
