bias_wake: vcm after a power-down release, against its static level
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit copied there: ngspice -b tb/blocks/bias_wake.sp
* slow_cold: mos_ss, res_wcs, cap_wcs, .temp -40, vdd=2.7
* fast_hot: mos_ff, res_bcs, cap_bcs, .temp 125, vdd=3.6

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/bias.spice
.temp 27
.param vdd=3.3
* 1 tohm shunts: without shunts the operating point fails at typical, and the 10 gohm of the
* sign-off configuration draw about 0.35 na through the 30 mohm filter, which holds vcm some
* 10 mv under its reference in the static level and in the transient alike
.option method=gear reltol=1e-4 rshunt=1e12

* the operating point takes the dc values (running); the transient ramps the supply with pd
* high from all nodes at 0 v and releases pd at 30 us
vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vpd pd 0 dc 0 pwl(0 0 0.1u {vdd} 5u {vdd} 30u {vdd} 30.02u 0)
vpdb pdb 0 dc {vdd} pwl(0 0 30u 0 30.02u {vdd})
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
xgates_vbp vdd vbp vdd vdd sg13_hv_pmos w=800u l=2u ng=200 ad=232p as=232p pd=1716u ps=1716u
xgates_vbpc vdd vbpc vdd vdd sg13_hv_pmos w=600u l=1u ng=150 ad=174p as=174p pd=1287u ps=1287u
xgates_vbn 0 vbn 0 0 sg13_hv_nmos w=80u l=2u ng=80 ad=23.2p as=23.2p pd=206.4u ps=206.4u
xgates_vbnc 0 vbnc 0 0 sg13_hv_nmos w=60u l=1u ng=60 ad=17.4p as=17.4p pd=154.8u ps=154.8u

* tune string, vcm pin and the difference amplifier's reference resistor
xstring_top vspan string_mid 0 rhigh w=0.5u l=34.7u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=34.7u b=0
vsum sum 0 dc 1.9 pwl(0 0 5u 1.9)
xsum sum vcm 0 rhigh w=0.5u l=61.7u b=0
cpin vcm 0 10p

.control
set num_threads=1
op
let static = v(vcm)
echo "static vcm $&static V"
setplot const
let vcm_static = op1.static

tran 2n 120u 0 5n uic
let error = v(vcm) - const.vcm_static

* boost and bypass ends, each a falling edge after the release at 30 us
let boost_end = 0
let bypass_end = 0
meas tran boost_end when v(xbias.boosting)=1 fall=last
meas tran bypass_end when v(xbias.bypass)=1 fall=last
if boost_end < 30u or bypass_end < boost_end
  echo "no boost or bypass end found after release"
  quit 1
end
let boost_us = 1e6*(boost_end - 30u)
let bypass_us = 1e6*(bypass_end - 30u)
echo "boost ends $&boost_us us and filter bypass $&bypass_us us after release"

* error at the boost end, and the held level against the reference as the bypass opens
let held = v(xbias.vcm_quiet) - v(xbias.vcm_ref)
let before = bypass_end - 0.1u
meas tran error_boost find error at=$&boost_end
meas tran held_end find held at=$&before
echo "vcm error $&error_boost V at the boost end, held level $&held_end V from the reference at the bypass end"

* worst error from the bypass end to the end of the run, where vcm relaxes with the filter alone
meas tran error_high max error from=$&bypass_end to=120u
meas tran error_low min error from=$&bypass_end to=120u
let worst = 1000*abs(error_high)
if abs(error_low) > abs(error_high)
  let worst = 1000*abs(error_low)
end
echo "vcm_handover_error_mv = $&worst"
.endc
.end
