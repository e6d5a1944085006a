.subckt bias pd pdb vbp vbpc vbn vbnc vcm vbase vspan vdd vss

* beta multiplier
xgen_pa gen_a_cas gen_p vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit source, 1:1 mirror
xgen_pac gen_nc gen_pc gen_a_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xgen_rcn gen_nc gen_n vss rhigh w=0.5u l=147u b=0 ; sink drain 0.4 v above vss
xgen_nac gen_n gen_nc gen_a_foot vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit cascode
xgen_na gen_a_foot gen_n vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit sink, beta_b
xgen_pb gen_b_cas gen_p vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit source
xgen_pbc gen_p gen_pc gen_b_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xgen_rcp gen_p gen_pc vss rhigh w=0.5u l=154u b=0 ; source drain 0.4 v below vdd
xgen_nbc gen_pc gen_nc gen_b_foot vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; k times the cascode
xgen_nb gen_b_foot gen_n gen_degen vss sg13_hv_nmos w=4u l=2u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; k = 4
xgen_rb gen_degen vss vss rppd w=0.5u l=186.5u b=0 ; r_b for 1 ua at typical

* start-up
* start is held low in power-down and charged to vdd once the generator conducts, so the
* injector is off and draws nothing in either state
xstart_sense start gen_p vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; about 1 ua while charging
xstart_cap start vss cap_cmim w=10u l=10u ; holds start low through a slow supply ramp
xstart_enable start_feed pd vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xstart_inject gen_nc start start_feed vdd sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; a few ua of kick
xstart_reset start pd vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; switch

* pmos line distribution
xdist_p dist_p_cas vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u ; four units to slew the line load
xdist_pc vbp vbpc dist_p_cas vdd sg13_hv_pmos w=16u l=1u ng=4 ad=4.64p as=4.64p pd=34.32u ps=34.32u ; four unit cascodes
xdist_rp vbp vbpc vss rhigh w=0.5u l=38.6u b=0 ; generator drop at four times the current
xdist_pnc vbpc gen_nc dist_p_foot vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; four unit cascodes
xdist_pn dist_p_foot gen_n vss vss sg13_hv_nmos w=4u l=2u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; four unit sinks

* nmos line distribution
xdist_np dist_n_cas gen_p vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit source
xdist_npc vbnc gen_pc dist_n_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xdist_rn vbnc vbn vss rhigh w=0.5u l=147u b=0 ; as in the generator
xdist_nc vbn vbnc dist_n_foot vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit cascode
xdist_n dist_n_foot vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; unit sink

* power-down clamps
xoff_gp gen_p pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_gpc gen_pc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbp vbp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbpc vbpc pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_gn gen_n pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_gnc gen_nc pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbn vbn pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch
xoff_vbnc vbnc pd vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch

* common-mode reference
* the rppd drop follows v_ov,b and rises where the diode's v_gs falls, so vcm stays near 0.9 v
* over the corners
xref_cm_p ref_cm_cas vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit source
xref_cm_pc vcm_ref vbpc ref_cm_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; unit cascode
xref_cm_r vcm_ref vcm_diode vss rppd w=0.5u l=356u b=0 ; 0.9 v at typical
xref_cm_n vcm_diode vcm_diode vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; level shift

* string references
* base_ref is v_com of the load at its own current density plus the threshold of m_t at low
* density, and span_ref adds 2 i r_s, which follows v_ov,b
xref_str_p ref_str_cas vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two units
xref_str_pc span_ref vbpc ref_str_cas vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two unit cascodes
xref_span span_ref base_ref vss rppd w=0.5u l=653u b=0 ; 0.66 v span at typical
xref_mt base_ref base_ref com_ref vss sg13_hv_nmos w=8u l=2.2u ng=8 ad=2.32p as=2.32p pd=20.64u ps=20.64u ; eight m_t fingers at 0.25 ua each
xref_m1 com_ref com_ref vss vss sg13_hv_nmos w=9.6u l=2u ng=2 ad=2.784p as=2.784p pd=20.36u ps=20.36u ; m1 density, 24u at 5 ua

* vcm buffer
xcm_tail cm_tail_cas vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two units
xcm_tailc cm_tail vbpc cm_tail_cas vdd sg13_hv_pmos w=8u l=1u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u ; two unit cascodes
xcm_in_sense cm_mirror cm_sense cm_tail cm_tail sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; own well, input near 0.9 v
xcm_in_ref cm_stage1 vcm_ref cm_tail cm_tail sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; own well, input near 0.9 v
xcm_mirror_in cm_mirror cm_mirror vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
xcm_mirror_out cm_stage1 cm_mirror vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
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
xbase_sinkc vbase vbnc base_sink_cas vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; four unit cascodes
xbase_sink base_sink_cas vbn vss vss sg13_hv_nmos w=4u l=2u ng=4 ad=1.16p as=1.16p pd=10.32u ps=10.32u ; four units, above the string current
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

.ends bias
