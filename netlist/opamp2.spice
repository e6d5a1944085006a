.subckt opamp2 inp inn out vbp vbpc pd vdd vss

* power-down inverter
xinvp pdb pd vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; minimum, static gate
xinvn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; minimum, static gate

* local sink gate
* a diode of its own, fed from vbp by one cascoded unit. The output's swing reaches the sink gate
* through xm7's gate-drain capacitance; on the shared vbn line it put 0.23 mV of the tone on every
* bias line and on the node pairs' common mode, which the output copies turned into second
* harmonic (out at 0.38 % H2 at the 4 us code, typical). Here it moves only this gate. In
* power-down vbp and vbpc sit at vdda, so the feed stops, and xgnd grounds the gate
xlsrc1 lsrc_s vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; one unit's density in a stack of two, four times its area for matching
xlsrc2 lsrc_cas vbp lsrc_s vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
xlsrcc bias vbpc lsrc_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xldio1 bias bias ldio_s1 vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u ; the vbn generator's stack: unit w/l, nine times its area
xldio2 ldio_s1 bias ldio_s2 vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u
xldio3 ldio_s2 bias vss vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u
xgnd bias pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; carries no dc current in operation

* input stage
xtail tail bias vss vss sg13_hv_nmos w=10u l=2u ng=10 ad=1.45p as=1.74p pd=12.9u ps=15.48u ; 10 units, 10 ua
xm1 mir inn tail vss sg13_hv_nmos w=80u l=1u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u ; weak inversion for gm, area for flicker noise
xm2 first inp tail vss sg13_hv_nmos w=80u l=1u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u ; matches xm1
xm3 mir mir vdd vdd sg13_hv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; lower gm than the pair for noise
xm4 first mir vdd vdd sg13_hv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; vsg near that of xm6 keeps the systematic offset small

* output stage
xm6 out first vdd vdd sg13_hv_pmos w=96u l=1u ng=6 ad=13.92p as=18.56p pd=97.74u ps=130.32u ; wide, so the miller node carries little second harmonic
xm7 out bias vss vss sg13_hv_nmos w=24u l=2u ng=24 ad=3.48p as=3.77p pd=30.96u ps=33.54u ; 24 units, sinks the 15 ua peak with margin

* miller compensation
xrz first zero vss rppd w=0.5u l=30u b=0 ; 15 kohm puts the zero in the left half-plane
xcc zero out cap_cmim w=36u l=36u ; 1.95 pF, loop crossover 4 to 7 mhz with the 2 pF load

* power-down pull-ups
xoffm mir pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; off in operation
xofff first pdb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; holds xm6 off

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_inp inp vss 1.3f ; 15 um
cw_inn inn vss 1.3f ; 15 um
cw_tail tail vss 1.3f ; 15 um
cw_mir mir vss 2.6f ; 30 um
cw_first first vss 3.4f ; 40 um
cw_zero zero vss 1.3f ; 15 um
cw_out out vss 2.6f ; 30 um
cw_bias bias vss 3.4f ; 40 um
cw_vbp vbp vss 0.85f ; 10 um
cw_vbpc vbpc vss 0.85f ; 10 um
cw_lsrc_cas lsrc_cas vss 0.85f ; 10 um
cw_pd pd vss 0.85f ; 10 um
cw_pdb pdb vss 3.4f ; 40 um

.ends opamp2
