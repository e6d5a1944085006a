bias_levels: line levels, degenerated unit copies and the vbase replica error, span 0
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit copied there: ngspice -b tb/blocks/bias_levels.sp
* slow_cold: mos_ss, res_wcs, cap_wcs, .temp -40, vdd=2.7
* fast_hot: mos_ff, res_bcs, cap_bcs, .temp 125, vdd=3.6

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/bias.spice
.temp 27
.param vdd=3.3
* 10 gohm shunts as in the sign-off configuration, without which the operating point fails
* at typical
.option method=gear reltol=1e-4 rshunt=1e10

* the block has its own supply; the copies and the stand-in load draw from vdd_load
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias pd pdb 0 vdd 0 vdd vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0
+ bias

* gate loads of the switched groups, the degenerated tails and sinks
xgates_vbnc1 0 vbnc1 0 0 sg13_hv_nmos w=340u l=1u ng=68 ad=98.6p as=98.6p pd=719.4u ps=719.4u
xgates_vbnc2 0 vbnc2 0 0 sg13_hv_nmos w=190u l=1u ng=38 ad=55.1p as=55.1p pd=402u ps=402u
xgates_vbnc3 0 vbnc3 0 0 sg13_hv_nmos w=110u l=1u ng=22 ad=31.9p as=31.9p pd=232.8u ps=232.8u
xgates_vbpc1 vdd vbpc1 vdd vdd sg13_hv_pmos w=670u l=1u ng=134 ad=194.3p as=194.3p pd=1417.7u ps=1417.7u
xgates_vbpc2 vdd vbpc2 vdd vdd sg13_hv_pmos w=380u l=1u ng=76 ad=110.2p as=110.2p pd=804.1u ps=804.1u
xgates_vbpc3 vdd vbpc3 vdd vdd sg13_hv_pmos w=210u l=1u ng=42 ad=60.9p as=60.9p pd=444.4u ps=444.4u
xgates_vbpt vdd vbpt vdd vdd sg13_hv_pmos w=480u l=2u ng=60 ad=139.2p as=139.2p pd=994.8u ps=994.8u
xgates_vbns 0 vbns 0 0 sg13_hv_nmos w=96u l=2u ng=48 ad=27.84p as=27.84p pd=219.8u ps=219.8u

* tune string, vcm pin and the difference amplifier's reference resistor
xstring_top vspan string_mid 0 rhigh w=0.5u l=50.9u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=50.9u b=0
vsum sum 0 1.9
xsum sum vcm 0 rhigh w=0.5u l=61.7u b=0

* stand-in load: five half tail units less two sink units leave 1 ua for m1, as in gm_in
xtail com vbpt tail_src vdd_load sg13_hv_pmos w=20u l=2u ng=5 ad=5.8p as=5.8p pd=41u ps=41u
xtail_r1 tail_src vdd_load 0 rppd w=1u l=1140u b=0
xtail_r2 tail_src vdd_load 0 rppd w=1u l=1140u b=0
xtail_r3 tail_src vdd_load 0 rppd w=1u l=1140u b=0
xtail_r4 tail_src vdd_load 0 rppd w=1u l=1140u b=0
xtail_r5 tail_src vdd_load 0 rppd w=1u l=1140u b=0
xsink com vbns sink_src 0 sg13_hv_nmos w=4u l=2u ng=2 ad=1.16p as=1.16p pd=9.2u ps=9.2u
xsink_r1 sink_src 0 0 rppd w=1u l=475u b=0
xsink_r2 sink_src 0 0 rppd w=1u l=475u b=0
vm1 com m1 0
xm1 m1 m1 0 0 sg13_hv_nmos w=7.2u l=3u ng=2 ad=2.09p as=2.09p pd=15.6u ps=15.6u
xmt com vbase com 0 sg13_hv_nmos w=0.75u l=3u ng=1 ad=0.22p as=0.22p pd=2.1u ps=2.1u

* one tail unit at a 2.0 v drain and one sink unit at 0.65 v
vtail_d tail_d 0 2.0
xtail_unit tail_d vbpt tail_unit_src vdd_load sg13_hv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xtail_unit_r tail_unit_src vdd_load 0 rppd w=1u l=570u b=0
vsink_d sink_d 0 0.65
xsink_unit sink_d vbns sink_unit_src 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsink_unit_r sink_unit_src 0 0 rppd w=1u l=475u b=0

.control
set num_threads=1
op

* the generator's unit current is the drain current of one of its unit sources
let unit = abs(@n.xbias.xgen_pa1.nsg13_hv_pmos[ids])
let idd_ua = -1e6*i(vdd)
let tail_ratio = abs(i(vtail_d))/unit
let sink_ratio = abs(i(vsink_d))/unit
let m1_ratio = i(vm1)/unit
let unit_ua = 1e6*unit
echo "unit current $&unit_ua uA, m1 at $&m1_ratio units"
echo "bias_supply_ua = $&idd_ua"
echo "tail_unit_ratio = $&tail_ratio"
echo "sink_unit_ratio = $&sink_ratio"

* v_th of m_t is the psp model's own operating-point threshold at vds = 0, with its body at vss
let vth = @n.xmt.nsg13_hv_nmos[vth]
let error = 1000*(v(vbase) - v(com) - vth)
echo "v_com $&v(com) V, v_th of m_t $&vth V"
echo "vbase_error_mv = $&error"

let span = v(vspan) - v(vbase)
echo "span $&span V"
print v(vbp) v(vbpc) v(vbn) v(vbnc) v(vbnc1) v(vbnc2) v(vbnc3) v(vbpc1) v(vbpc2) v(vbpc3) v(vbpt) v(vbns) v(vbase) v(vspan) v(vcm)
.endc
.end
