Touvra supply current, running at tune code 0
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/gm_in.spice
.include netlist/gm_out.spice
.include netlist/cm_reg.spice
.include netlist/bias.spice
.include netlist/level_shift.spice
.include netlist/tune_dac.spice
.include netlist/enable.spice
.include netlist/opamp2.spice
.include netlist/out_buf.spice
.include netlist/section1.spice
.include netlist/biquad_b.spice
.include netlist/biquad_a.spice
.include netlist/filter.spice
.include netlist/touvra.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* quiet inputs at 0.9 V through 1 kohm and 2 pF of pin capacitance
vip inps 0 0.9
vin inns 0 0.9
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

* pd low, code 0, the span that draws the most
vpd pds 0 0
rpd pds pd 1k
rt0 0 tune0 1k
rt1 0 tune1 1k
rt2 0 tune2 1k
rt3 0 tune3 1k
rt4 0 tune4 1k

xdut vdda vddd 0 inp inn out vcm pd tune0 tune1 tune2 tune3 tune4 touvra
* start of the operating-point search for the level shifters, whose keepers latch: each output at
* the rail that its pin sets; started from zero, ngspice misses it at fast_hot for some codes
.nodeset v(xdut.pdh)=0 v(xdut.pdhb)={vdd}
.nodeset v(xdut.t0)={(0)*vdd} v(xdut.t0b)={(1-(0))*vdd}
.nodeset v(xdut.t1)={(0)*vdd} v(xdut.t1b)={(1-(0))*vdd}
.nodeset v(xdut.t2)={(0)*vdd} v(xdut.t2b)={(1-(0))*vdd}
.nodeset v(xdut.t3)={(0)*vdd} v(xdut.t3b)={(1-(0))*vdd}
.nodeset v(xdut.t4)={(0)*vdd} v(xdut.t4b)={(1-(0))*vdd}
* start of the operating-point search: each cm_reg's integrator node z sits 1.7 to 1.9 V below
* VDDA at every corner; started from zero, ngspice finds no operating point at fast_hot
.nodeset v(xdut.xfilter.xs1.xcm1.z)={vdd-1.75} v(xdut.xfilter.xsb.xcm2.z)={vdd-1.75}
.nodeset v(xdut.xfilter.xsb.xcm3.z)={vdd-1.75} v(xdut.xfilter.xsa.xcm4.z)={vdd-1.75}
.nodeset v(xdut.xfilter.xsa.xcm5.z)={vdd-1.75}
cadc out 0 2p
cvcm vcm 0 10p

.control
set num_threads=1
* when its operating-point search fails, ngspice falls back on a transient; this one ramps the
* supplies over 10 us and runs to 40 us, so that the slow nodes settle before the analysis
optran 1 1 1 20n 40u 10u
save vdda#branch vddd#branch
tran 100n 40u
meas tran ia avg i(vdda) from=30u to=40u
meas tran id avg i(vddd) from=30u to=40u
let idd = -(ia + id)*1e6
echo "supply current, VDDA $&ia A, VDDD $&id A"
echo "idd_ua = $&idd"
.endc
.end
