.subckt bias pd pdb t3 t3b t4 t4b vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd vss

* beta multiplier
xgen_pa1 gen_a_cas gen_p xgen_pa_s1 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u ; unit source, 1:1 mirror; six units in parallel, six in series: the unit's density at 36 times its area, because this pair's ratio sets k; the other devices on gen_p are four by four
xgen_pa2 xgen_pa_s1 gen_p xgen_pa_s2 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pa3 xgen_pa_s2 gen_p xgen_pa_s3 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pa4 xgen_pa_s3 gen_p xgen_pa_s4 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pa5 xgen_pa_s4 gen_p xgen_pa_s5 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pa6 xgen_pa_s5 gen_p vdd vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pac gen_nc gen_pc gen_a_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xgen_rcn gen_nc gen_n vss rhigh w=0.5u l=147u b=0 ; sink drain 0.4 v above vss
xgen_nac gen_n gen_nc gen_a_foot vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit cascode
xgen_na1 gen_a_foot gen_n xgen_na_s1 vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u ; unit sink, beta_b; six by six at the unit's density, 36 times its area, because its threshold offset against xgen_nb sets the generator current; a long device of the same area runs the current 7 % low at fast_hot and 6 % high at slow_cold
xgen_na2 xgen_na_s1 gen_n xgen_na_s2 vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u
xgen_na3 xgen_na_s2 gen_n xgen_na_s3 vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u
xgen_na4 xgen_na_s3 gen_n xgen_na_s4 vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u
xgen_na5 xgen_na_s4 gen_n xgen_na_s5 vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u
xgen_na6 xgen_na_s5 gen_n vss vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u
xgen_pb1 gen_b_cas gen_p xgen_pb_s1 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u ; unit source, as xgen_pa
xgen_pb2 xgen_pb_s1 gen_p xgen_pb_s2 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pb3 xgen_pb_s2 gen_p xgen_pb_s3 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pb4 xgen_pb_s3 gen_p xgen_pb_s4 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pb5 xgen_pb_s4 gen_p xgen_pb_s5 vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pb6 xgen_pb_s5 gen_p vdd vdd sg13_hv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xgen_pbc gen_p gen_pc gen_b_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xgen_rcp gen_p gen_pc vss rhigh w=0.5u l=154u b=0 ; source drain 0.4 v below vdd
xgen_nbc gen_pc gen_nc gen_b_foot vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; k times the cascode
xgen_nb1 gen_b_foot gen_n xgen_nb_s1 vss sg13_hv_nmos w=24u l=2u ng=24 ad=6.96p as=6.96p pd=61.92u ps=61.92u ; k = 4, as xgen_na
xgen_nb2 xgen_nb_s1 gen_n xgen_nb_s2 vss sg13_hv_nmos w=24u l=2u ng=24 ad=6.96p as=6.96p pd=61.92u ps=61.92u
xgen_nb3 xgen_nb_s2 gen_n xgen_nb_s3 vss sg13_hv_nmos w=24u l=2u ng=24 ad=6.96p as=6.96p pd=61.92u ps=61.92u
xgen_nb4 xgen_nb_s3 gen_n xgen_nb_s4 vss sg13_hv_nmos w=24u l=2u ng=24 ad=6.96p as=6.96p pd=61.92u ps=61.92u
xgen_nb5 xgen_nb_s4 gen_n xgen_nb_s5 vss sg13_hv_nmos w=24u l=2u ng=24 ad=6.96p as=6.96p pd=61.92u ps=61.92u
xgen_nb6 xgen_nb_s5 gen_n gen_degen vss sg13_hv_nmos w=24u l=2u ng=24 ad=6.96p as=6.96p pd=61.92u ps=61.92u
xgen_rb gen_degen vss vss rppd w=0.5u l=185.6u b=0 ; r_b for 1 ua at typical

* start-up
* start is held low in power-down and charged to vdd once the generator conducts, so the
* injector is off and draws nothing in either state
xstart_sense1 start gen_p xstart_sense_s1 vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u ; about 1 ua while charging
xstart_sense2 xstart_sense_s1 gen_p xstart_sense_s2 vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u
xstart_sense3 xstart_sense_s2 gen_p xstart_sense_s3 vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u
xstart_sense4 xstart_sense_s3 gen_p vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u
xstart_cap start vss cap_cmim w=10u l=10u ; holds start low through a slow supply ramp
xstart_enable start_feed pd vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xstart_inject gen_nc start start_feed vdd sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; a few ua of kick
xstart_reset start pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; switch

* pmos line distribution
xdist_p1 dist_p_cas vbp dist_p_s vdd sg13_hv_pmos w=32u l=2u ng=8 ad=9.28p as=9.28p pd=68.64u ps=68.64u ; four units' density in a stack of two, four times their area, so that every pmos copy inherits a small offset
xdist_p2 dist_p_s vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=8 ad=9.28p as=9.28p pd=68.64u ps=68.64u ; four units' current slews the line load
xdist_pc vbp vbpc dist_p_cas vdd sg13_hv_pmos w=16u l=1u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u ; four unit cascodes
xdist_rp vbp vbpc vss rhigh w=0.5u l=38.6u b=0 ; generator drop at four times the current
xdist_pnc vbpc gen_nc dist_p_foot vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; four unit cascodes
xdist_pn1 dist_p_foot gen_n xdist_pn_s1 vss sg13_hv_nmos w=16u l=2u ng=16 ad=4.64p as=4.64p pd=41.28u ps=41.28u ; four unit sinks
xdist_pn2 xdist_pn_s1 gen_n xdist_pn_s2 vss sg13_hv_nmos w=16u l=2u ng=16 ad=4.64p as=4.64p pd=41.28u ps=41.28u
xdist_pn3 xdist_pn_s2 gen_n xdist_pn_s3 vss sg13_hv_nmos w=16u l=2u ng=16 ad=4.64p as=4.64p pd=41.28u ps=41.28u
xdist_pn4 xdist_pn_s3 gen_n vss vss sg13_hv_nmos w=16u l=2u ng=16 ad=4.64p as=4.64p pd=41.28u ps=41.28u

* nmos line distribution
xdist_np1 dist_n_cas gen_p xdist_np_s1 vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u ; unit source
xdist_np2 xdist_np_s1 gen_p xdist_np_s2 vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u
xdist_np3 xdist_np_s2 gen_p xdist_np_s3 vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u
xdist_np4 xdist_np_s3 gen_p vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u
xdist_npc vbnc gen_pc dist_n_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xdist_rn vbnc vbn vss rhigh w=0.5u l=107u b=0 ; 0.13 v less than the generator, so the copies' cascodes keep their saturation at the negative output peak when cold
xdist_nc vbn vbnc dist_n_foot vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit cascode
* the diode is nine units, three in parallel and three in series, at the unit's current density, so
* that its threshold offset, which every nmos copy in the macro inherits, is a third of a unit's
xdist_n1 dist_n_foot vbn dist_n_s1 vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u ; three units in parallel
xdist_n2 dist_n_s1 vbn dist_n_s2 vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u ; in series, so the stack runs at the unit's w/l
xdist_n3 dist_n_s2 vbn vss vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u

* power-down clamps
xoff_gp gen_p pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_gpc gen_pc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbp vbp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbpc vbpc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_gn gen_n pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_gnc gen_nc pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbn vbn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbnc vbnc pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch

* span decode
* an enable and its complement each come from one gate, so neither lags the other
xdec1_pa dec1_x t3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; static nor3 of t3, t4, pd
xdec1_pb dec1_y t4 dec1_x vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec1_pc en1 pd dec1_y vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec1_na en1 t3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec1_nb en1 t4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec1_nc en1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec1b_pa en1b t3b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; nand3 of the complements
xdec1b_pb en1b t4b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec1b_pc en1b pdb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec1b_na en1b t3b dec1b_x vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec1b_nb dec1b_x t4b dec1b_y vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec1b_nc dec1b_y pdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec2_pa dec2_x t4 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; nor2 of t4, pd
xdec2_pb en2 pd dec2_x vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec2_na en2 t4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec2_nb en2 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec2b_pa en2b t4b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; nand2 of the complements
xdec2b_pb en2b pdb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec2b_na en2b t4b dec2b_x vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec2b_nb dec2b_x pdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec3_pa dec3_x t3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; aoi21, low when t3 and t4 or pd
xdec3_pb dec3_x t4 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec3_pc en3 pd dec3_x vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec3_na en3 t3 dec3_y vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec3_nb dec3_y t4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec3_nc en3 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec3b_pa dec3b_x t3b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; oai21 of the complements
xdec3b_pb en3b t4b dec3b_x vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec3b_pc en3b pdb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdec3b_na en3b t3b dec3b_y vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec3b_nb en3b t4b dec3b_y vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdec3b_nc dec3b_y pdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* cascode gate of the switched copies
* the copies' pmos cascodes kick their gate line by about 10 mv when a copy switches, so they
* read vbpc through a 1 us low-pass that holds the kick off the shared line
xiso_r vbpc vbpc_iso vss rhigh w=0.5u l=735u b=0 ; 2 mohm, gate current only
xiso_c vbpc_iso vdd cap_cmim w=26u l=26u ; 1 pf

* switched cascode lines, group 1
* each line is its own copy of the distribution branch, so a switch moves no shared line. the
* vbpc copy sinks through the vbnc copy's gates and therefore stops whenever that line is off
xnc1_src nc1_cas vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=3 ad=3.48p as=3.48p pd=25.74u ps=25.74u ; three units, so the vbpc copy can start early
xnc1_srcc nc1_feed vbpc_iso nc1_cas vdd sg13_hv_pmos w=12u l=1u ng=3 ad=3.48p as=3.48p pd=25.74u ps=25.74u
xnc1_on vbnc1 en1b nc1_feed vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; switch
xnc1_r1 vbnc1 nc1_gate vss rhigh w=0.5u l=107u b=0 ; as in the distribution, one per unit
xnc1_r2 vbnc1 nc1_gate vss rhigh w=0.5u l=107u b=0
xnc1_r3 vbnc1 nc1_gate vss rhigh w=0.5u l=107u b=0
xnc1_c nc1_gate vbnc1 nc1_foot vss sg13_hv_nmos w=3u l=1u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u
xnc1_s nc1_foot nc1_gate vss vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u
xnc1_off vbnc1 en1b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xpc1_src pc1_cas pc1_gate vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u ; 4 units settle the 670 um gate load within 5 us at slow_cold
xpc1_srcc pc1_gate vbpc1 pc1_cas vdd sg13_hv_pmos w=16u l=1u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u
xpc1_r pc1_gate vbpc1 vss rhigh w=0.5u l=38.6u b=0 ; as in the distribution, per unit
xpc1_sinkc vbpc1 vbnc1 pc1_foot vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u
xpc1_sink pc1_foot nc1_gate vss vss sg13_hv_nmos w=4u l=2u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; mirrors the vbnc copy 4:3
xpc1_off vbpc1 en1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; switch

* switched cascode lines, group 2
xnc2_src nc2_cas vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two units, so the vbpc copy can start early
xnc2_srcc nc2_feed vbpc_iso nc2_cas vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
xnc2_on vbnc2 en2b nc2_feed vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; switch
xnc2_r1 vbnc2 nc2_gate vss rhigh w=0.5u l=107u b=0 ; as in the distribution, one per unit
xnc2_r2 vbnc2 nc2_gate vss rhigh w=0.5u l=107u b=0
xnc2_c nc2_gate vbnc2 nc2_foot vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
xnc2_s nc2_foot nc2_gate vss vss sg13_hv_nmos w=2u l=2u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
xnc2_off vbnc2 en2b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xpc2_src pc2_cas pc2_gate vdd vdd sg13_hv_pmos w=12u l=2u ng=3 ad=3.48p as=3.48p pd=25.74u ps=25.74u ; 3 units settle the 380 um gate load within 5 us at slow_cold
xpc2_srcc pc2_gate vbpc2 pc2_cas vdd sg13_hv_pmos w=12u l=1u ng=3 ad=3.48p as=3.48p pd=25.74u ps=25.74u
xpc2_r pc2_gate vbpc2 vss rhigh w=0.5u l=51.47u b=0 ; as in the distribution, per unit
xpc2_sinkc vbpc2 vbnc2 pc2_foot vss sg13_hv_nmos w=3u l=1u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u
xpc2_sink pc2_foot nc2_gate vss vss sg13_hv_nmos w=3u l=2u ng=3 ad=0.87p as=0.87p pd=7.74u ps=7.74u ; mirrors the vbnc copy 3:2
xpc2_off vbpc2 en2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; switch

* switched cascode lines, group 3
xnc3_src nc3_cas vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit
xnc3_srcc nc3_feed vbpc_iso nc3_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xnc3_on vbnc3 en3b nc3_feed vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; switch
xnc3_r1 vbnc3 nc3_gate vss rhigh w=0.5u l=107u b=0 ; as in the distribution, one per unit
xnc3_c nc3_gate vbnc3 nc3_foot vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnc3_s nc3_foot nc3_gate vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnc3_off vbnc3 en3b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xpc3_src pc3_cas pc3_gate vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; 2 units settle the 210 um gate load within 5 us at slow_cold
xpc3_srcc pc3_gate vbpc3 pc3_cas vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
xpc3_r pc3_gate vbpc3 vss rhigh w=0.5u l=77.2u b=0 ; as in the distribution, per unit
xpc3_sinkc vbpc3 vbnc3 pc3_foot vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u
xpc3_sink pc3_foot nc3_gate vss vss sg13_hv_nmos w=2u l=2u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u ; mirrors the vbnc copy 2:1
xpc3_off vbpc3 en3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; switch

* degenerated tail line, one diode unit of the tail's geometry
xpt_dio1 vbpt vbpt pt_s vdd sg13_hv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u ; tail unit's density in a stack of two, four times its area for matching
xpt_dio2 pt_s vbpt pt_src vdd sg13_hv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
xpt_r pt_src vdd vss rppd w=1u l=570u b=0 ; tail unit, 0.3 v at 2 ua
xpt_sinkc vbpt vbnc pt_foot vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u ; two unit cascodes
xpt_sink1 pt_foot vbn pt_s1 vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u ; two units' density in a stack of three, nine times a pair's area for matching
xpt_sink2 pt_s1 vbn pt_s2 vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u
xpt_sink3 pt_s2 vbn vss vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.74p as=1.74p pd=15.48u ps=15.48u
xpt_off vbpt pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch

* degenerated sink line, one diode unit of the sink's geometry
* fed by one tail unit of the vbpt line, so the sinks follow the tails: m1 carries their
* difference, a fifth of the tail current, and a per cent between the two lines moves it by five.
* Fed from vbp, as before, the two lines differed by 1.7 % (sigma) and m1 spread 7.1 % at typical
* and 9.5 % at slow_cold over 30 seeds of the bias block alone; fed so, 0.3 % and 2.7 % and 3.4 %
* (tb/blocks/bias_spread.sp). No cascode: under vbpc the feed, whose source sits 0.3 v under vdd,
* went into triode at fast_hot
xns_src1 vbns vbpt ns_s vdd sg13_hv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u ; one tail unit at four times its area, in a stack of two as the line's diode
xns_src2 ns_s vbpt ns_src_p vdd sg13_hv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
xns_src_r ns_src_p vdd vss rppd w=1u l=570u b=0 ; as the tail unit, 0.3 v at 2 ua
xns_dio1 vbns vbns ns_s1 vss sg13_hv_nmos w=6u l=2u ng=3 ad=1.74p as=1.74p pd=13.74u ps=13.74u ; sink unit's density in a stack of three, nine times its area: its offset against the tails moves m1
xns_dio2 ns_s1 vbns ns_s2 vss sg13_hv_nmos w=6u l=2u ng=3 ad=1.74p as=1.74p pd=13.74u ps=13.74u
xns_dio3 ns_s2 vbns ns_src vss sg13_hv_nmos w=6u l=2u ng=3 ad=1.74p as=1.74p pd=13.74u ps=13.74u
xns_r ns_src vss vss rppd w=1u l=478u b=0 ; sink unit, 0.25 v at 2 ua; 0.6 % over the sinks' 475 um, which sets m1 at 1.05 units at typical as with the first bias block
xns_off vbns pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch

* common-mode reference
* the rppd drop follows v_ov,b and rises where the diode's v_gs falls, so vcm stays near 0.9 v
* over the corners
xref_cm_p ref_cm_cas vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit source
xref_cm_pc vcm_ref vbpc ref_cm_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xref_cm_r vcm_ref vcm_diode vss rppd w=0.5u l=356u b=0 ; 0.9 v at typical
xref_cm_n vcm_diode vcm_diode vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; level shift

* reference filter
* the generator's flicker noise reaches out one to one through vcm, so the buffer reads the
* reference through a 0.6 ms low-pass. for the first microseconds after release the filter is
* shorted and a sixteen-fold copy of the reference branch drives it, because the reference alone
* would take tens of microseconds to charge the 20 pf from zero. the copy leaves the hold
* capacitor some 10 mv off, so the reference alone then drives it through the short before the
* filter is put back
xcm_filter vcm_ref vcm_quiet vss rhigh w=0.5u l=9200u b=0 ; 30 mohm
xcm_hold vcm_quiet vss cap_cmim w=115.5u l=115.5u ; 20 pf
xcm_bypass vcm_ref bypass vcm_quiet vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; small, so its charge barely moves the held level
xboost_p boost_cas vbp vdd vdd sg13_hv_pmos w=64u l=2u ng=16 ad=18.56p as=18.56p pd=137.3u ps=137.3u ; 16 units
xboost_pc boost_feed vbpc boost_cas vdd sg13_hv_pmos w=64u l=1u ng=16 ad=18.56p as=18.56p pd=137.3u ps=137.3u ; 16 unit cascodes
xboost_on boost_ref wake2 boost_feed vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; switch, on while the filter is shorted
xboost_r1 boost_ref boost_diode vss rppd w=0.5u l=356u b=0 ; one copy of xref_cm_r per unit, heads included
xboost_r2 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r3 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r4 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r5 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r6 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r7 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r8 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r9 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r10 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r11 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r12 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r13 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r14 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r15 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_r16 boost_ref boost_diode vss rppd w=0.5u l=356u b=0
xboost_n boost_diode boost_diode vss vss sg13_hv_nmos w=32u l=2u ng=16 ad=9.28p as=9.28p pd=73.28u ps=73.28u ; 16 copies of xref_cm_n
xboost_out boost_ref boosting vcm_ref vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; switch

* boost timer
* the ramp starts only when vbp conducts, so the boost ends a fixed charge time after the
* generator starts
xwake_src wake_ramp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; a quarter unit
xwake_cap wake_ramp vss cap_cmim w=36.5u l=36.5u ; 2 pf, about 9 us at typical: the stacked generator settles later than unit devices would
xwake_reset wake_ramp pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xwake_n1 wake1 wake_ramp vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long, limits the crowbar current on the slow ramp
xwake_p1 wake1 wake_ramp vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long, as xwake_n1
xwake_n2 wake2 wake1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xwake_p2 wake2 wake1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xwake_n3 boosting wake2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xwake_p3 boosting wake2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* bypass timer
* a second ramp, held at vss until the boost stops, keeps the filter shorted while the reference
* alone settles the hold capacitor, its time constant 5.4 us at typical (270 kohm and 20 pf)
xhold_src hold_ramp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; a quarter unit
xhold_cap hold_ramp vss cap_cmim w=63.2u l=63.2u ; 6 pf, about 30 us at typical, or 5.5 time constants; 3.8 at fast_hot, where the unit current runs highest against the path
xhold_reset hold_ramp boosting vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch, also closed in power-down
xhold_n1 hold1 hold_ramp vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long, as xwake_n1
xhold_p1 hold1 hold_ramp vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; long, as xwake_n1
xhold_n2 hold2 hold1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xhold_p2 hold2 hold1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xhold_n3 bypass hold2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xhold_p3 bypass hold2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* string references
* base_ref is v_com of the load at its own current density plus the threshold of m_t,
* and span_ref adds 2 i r_s, which follows v_ov,b
xref_str_p ref_str_cas vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two units
xref_str_pc span_ref vbpc ref_str_cas vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two unit cascodes
xref_span span_ref base_ref vss rppd w=0.5u l=825u b=0 ; 0.84 v span at typical
xref_mt base_ref base_ref com_ref vss sg13_hv_nmos w=54.75u l=3u ng=73 ad=15.9p as=15.9p pd=167.9u ps=167.9u ; 73 m_t fingers, where v_gs meets the threshold at every corner
xref_m1 com_ref com_ref vss vss sg13_hv_nmos w=14.4u l=3u ng=4 ad=4.18p as=4.18p pd=31.2u ps=31.2u ; two of the load's m1 at twice its 1 ua

* vcm buffer
xcm_tail cm_tail_cas vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two units
xcm_tailc cm_tail vbpc cm_tail_cas vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two unit cascodes
xcm_in_sense cm_mirror cm_sense cm_tail cm_tail sg13_hv_pmos w=16u l=4u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u ; own well, large for flicker
xcm_in_ref cm_stage1 vcm_quiet cm_tail cm_tail sg13_hv_pmos w=16u l=4u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u ; own well, large for flicker
xcm_mirror_in cm_mirror cm_mirror vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long, low gm and large area for flicker
xcm_mirror_out cm_stage1 cm_mirror vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as xcm_mirror_in
xcm_src cm_out_cas vbp vdd vdd sg13_hv_pmos w=64u l=2u ng=16 ad=18.56p as=18.56p pd=137.28u ps=137.28u ; 16 units, sources 10 ua at slow_cold
xcm_srcc vcm vbpc cm_out_cas vdd sg13_hv_pmos w=64u l=1u ng=16 ad=18.56p as=18.56p pd=137.28u ps=137.28u ; 16 unit cascodes
xcm_sink vcm cm_stage1 vss vss sg13_hv_nmos w=42u l=2u ng=5 ad=12.18p as=12.18p pd=86.9u ps=86.9u ; mirror density at 21 ua
xcm_rz cm_stage1 cm_comp vss rppd w=0.5u l=9.6u b=0 ; zero near 1/gm of the sink
xcm_cc cm_comp vcm cap_cmim w=51.6u l=51.6u ; 4 pf miller
xcm_off cm_stage1 pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
* feedback reaches the input through this resistor so that the loop can be opened in place
xcm_probe vcm cm_sense vss rppd w=0.5u l=3.85u b=0 ; 2 kohm, far below the gate impedance

* vbase buffer
xbase_tail base_tail vbn vss vss sg13_hv_nmos w=2u l=2u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u ; two units
xbase_in_sense base_mirror base_sense base_tail vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; low gm for bandwidth
xbase_in_ref base_stage1 base_ref base_tail vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; low gm for bandwidth
xbase_mirror_in base_mirror base_mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit
xbase_mirror_out base_stage1 base_mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit
xbase_src vbase base_stage1 vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; mirror density at 2 ua
xbase_sinkc vbase vbnc base_sink_cas vss sg13_hv_nmos w=5u l=1u ng=5 ad=1.45p as=1.45p pd=12.9u ps=12.9u ; five unit cascodes
xbase_sink base_sink_cas vbn vss vss sg13_hv_nmos w=5u l=2u ng=5 ad=1.45p as=1.45p pd=12.9u ps=12.9u ; five units, above the string current at fast_hot with room for the source
xbase_rz base_stage1 base_comp vss rppd w=0.5u l=57.7u b=0 ; 30 kohm zero
xbase_cc base_comp vbase cap_cmim w=44.7u l=44.7u ; 3 pf miller
xbase_off_stage1 base_stage1 pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xbase_off_out vbase pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xbase_probe vbase base_sense vss rppd w=0.5u l=3.85u b=0 ; loop probe, 2 kohm

* vspan buffer
xspan_tail span_tail vbn vss vss sg13_hv_nmos w=2u l=2u ng=2 ad=0.58p as=0.58p pd=5.16u ps=5.16u ; two units
xspan_in_sense span_mirror span_sense span_tail vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; low gm for bandwidth
xspan_in_ref span_stage1 span_ref span_tail vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; low gm for bandwidth
xspan_mirror_in span_mirror span_mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit
xspan_mirror_out span_stage1 span_mirror vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit
xspan_src vspan span_stage1 vdd vdd sg13_hv_pmos w=12u l=2u ng=3 ad=3.48p as=3.48p pd=25.74u ps=25.74u ; mirror density at 3 ua
xspan_sinkc vspan vbnc span_sink_cas vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit cascode
xspan_sink span_sink_cas vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit, keeps the stage biased without the string
xspan_rz span_stage1 span_comp vss rppd w=0.5u l=57.7u b=0 ; 30 kohm zero
xspan_cc span_comp vspan cap_cmim w=44.7u l=44.7u ; 3 pf miller
xspan_off_stage1 span_stage1 pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xspan_off_out vspan pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xspan_probe vspan span_sense vss rppd w=0.5u l=3.85u b=0 ; loop probe, 2 kohm

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
* the nodes inside a stack of series units share their diffusion and carry none
* generator
cw_gen_a_cas gen_a_cas vss 0.85f ; 10 um
cw_gen_p gen_p vss 12.75f ; 150 um
cw_gen_nc gen_nc vss 5.1f ; 60 um
cw_gen_pc gen_pc vss 5.1f ; 60 um
cw_gen_n gen_n vss 12.75f ; 150 um
cw_gen_a_foot gen_a_foot vss 0.85f ; 10 um
cw_gen_b_cas gen_b_cas vss 0.85f ; 10 um
cw_gen_b_foot gen_b_foot vss 0.85f ; 10 um
cw_gen_degen gen_degen vss 0.85f ; 10 um
cw_start start vss 1.7f ; 20 um
cw_start_feed start_feed vss 0.85f ; 10 um
* distribution
cw_dist_p_cas dist_p_cas vss 0.85f ; 10 um
cw_dist_p_foot dist_p_foot vss 0.85f ; 10 um
cw_dist_n_cas dist_n_cas vss 0.85f ; 10 um
cw_dist_n_foot dist_n_foot vss 0.85f ; 10 um
* span decode
cw_en1 en1 vss 2.55f ; 30 um
cw_en1b en1b vss 2.55f ; 30 um
cw_en2 en2 vss 1.7f ; 20 um
cw_en2b en2b vss 2.55f ; 30 um
cw_en3 en3 vss 1.7f ; 20 um
cw_en3b en3b vss 2.55f ; 30 um
* switched cascode lines
cw_vbpc_iso vbpc_iso vss 5.1f ; 60 um
cw_nc1_cas nc1_cas vss 0.85f ; 10 um
cw_nc1_feed nc1_feed vss 0.85f ; 10 um
cw_nc1_gate nc1_gate vss 2.55f ; 30 um
cw_nc1_foot nc1_foot vss 0.85f ; 10 um
cw_pc1_cas pc1_cas vss 0.85f ; 10 um
cw_pc1_gate pc1_gate vss 1.7f ; 20 um
cw_pc1_foot pc1_foot vss 0.85f ; 10 um
cw_nc2_cas nc2_cas vss 0.85f ; 10 um
cw_nc2_feed nc2_feed vss 0.85f ; 10 um
cw_nc2_gate nc2_gate vss 2.55f ; 30 um
cw_nc2_foot nc2_foot vss 0.85f ; 10 um
cw_pc2_cas pc2_cas vss 0.85f ; 10 um
cw_pc2_gate pc2_gate vss 1.7f ; 20 um
cw_pc2_foot pc2_foot vss 0.85f ; 10 um
cw_nc3_cas nc3_cas vss 0.85f ; 10 um
cw_nc3_feed nc3_feed vss 0.85f ; 10 um
cw_nc3_gate nc3_gate vss 1.7f ; 20 um
cw_nc3_foot nc3_foot vss 0.85f ; 10 um
cw_pc3_cas pc3_cas vss 0.85f ; 10 um
cw_pc3_gate pc3_gate vss 1.7f ; 20 um
cw_pc3_foot pc3_foot vss 0.85f ; 10 um
* tail and sink lines
cw_pt_src pt_src vss 0.85f ; 10 um
cw_pt_foot pt_foot vss 0.85f ; 10 um
cw_ns_src_p ns_src_p vss 0.85f ; 10 um
cw_ns_src ns_src vss 0.85f ; 10 um
* common-mode reference and its filter
cw_ref_cm_cas ref_cm_cas vss 0.85f ; 10 um
cw_vcm_ref vcm_ref vss 3.4f ; 40 um
cw_vcm_diode vcm_diode vss 0.85f ; 10 um
cw_vcm_quiet vcm_quiet vss 3.4f ; 40 um
cw_bypass bypass vss 2.55f ; 30 um
cw_boost_cas boost_cas vss 0.85f ; 10 um
cw_boost_feed boost_feed vss 0.85f ; 10 um
cw_boost_ref boost_ref vss 8.5f ; 100 um
cw_wake2 wake2 vss 2.55f ; 30 um
cw_boost_diode boost_diode vss 8.5f ; 100 um
cw_wake_ramp wake_ramp vss 1.7f ; 20 um
cw_wake1 wake1 vss 1.7f ; 20 um
cw_boosting boosting vss 2.55f ; 30 um
cw_hold_ramp hold_ramp vss 1.7f ; 20 um
cw_hold1 hold1 vss 1.7f ; 20 um
cw_hold2 hold2 vss 1.7f ; 20 um
* string references
cw_ref_str_cas ref_str_cas vss 0.85f ; 10 um
cw_span_ref span_ref vss 2.55f ; 30 um
cw_base_ref base_ref vss 2.55f ; 30 um
cw_com_ref com_ref vss 1.7f ; 20 um
* vcm buffer
cw_cm_tail_cas cm_tail_cas vss 0.85f ; 10 um
cw_cm_tail cm_tail vss 1.7f ; 20 um
cw_cm_mirror cm_mirror vss 1.7f ; 20 um
cw_cm_sense cm_sense vss 0.85f ; 10 um
cw_cm_stage1 cm_stage1 vss 2.55f ; 30 um
cw_cm_out_cas cm_out_cas vss 0.85f ; 10 um
cw_cm_comp cm_comp vss 0.85f ; 10 um
* vbase buffer
cw_base_tail base_tail vss 1.7f ; 20 um
cw_base_mirror base_mirror vss 1.7f ; 20 um
cw_base_sense base_sense vss 0.85f ; 10 um
cw_base_stage1 base_stage1 vss 2.55f ; 30 um
cw_base_sink_cas base_sink_cas vss 0.85f ; 10 um
cw_base_comp base_comp vss 0.85f ; 10 um
* vspan buffer
cw_span_tail span_tail vss 1.7f ; 20 um
cw_span_mirror span_mirror vss 1.7f ; 20 um
cw_span_sense span_sense vss 0.85f ; 10 um
cw_span_stage1 span_stage1 vss 2.55f ; 30 um
cw_span_sink_cas span_sink_cas vss 0.85f ; 10 um
cw_span_comp span_comp vss 0.85f ; 10 um
.ends bias
