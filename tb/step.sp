Touvra step response at the span edges, codes 0, 7, 8, 15, 16, 23, 24 and 31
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

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* 50 mV differential step through 1 kohm and 2 pF of pin capacitance, 100 ns edges. The step waits
* at least 20 us or four estimated peak times, because ngspice often reaches the operating point by
* its transient fallback and leaves slow modes unsettled
.param tstep=20u c0=0 c1=0 c2=0 c3=0 c4=0
vip inps 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.1u} 0.925)
vin inns 0 pwl(0 0.9 {tstep} 0.9 {tstep+0.1u} 0.875)
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

* core-domain pins through 1 kohm
vpd pds 0 0
vt0 t0s 0 {c0*vdd_core}
vt1 t1s 0 {c1*vdd_core}
vt2 t2s 0 {c2*vdd_core}
vt3 t3s 0 {c3*vdd_core}
vt4 t4s 0 {c4*vdd_core}
rpd pds pd 1k
rt0 t0s tune0 1k
rt1 t1s tune1 1k
rt2 t2s tune2 1k
rt3 t3s tune3 1k
rt4 t4s tune4 1k

xdut vdda vddd 0 inp inn out vcm pd tune0 tune1 tune2 tune3 tune4 touvra
* start of the operating-point search for the level shifters, whose keepers latch: each output at
* the rail that its pin sets; started from zero, ngspice misses it at fast_hot for some codes
.nodeset v(xdut.pdh)=0 v(xdut.pdhb)={vdd}
.nodeset v(xdut.t0)={(c0)*vdd} v(xdut.t0b)={(1-(c0))*vdd}
.nodeset v(xdut.t1)={(c1)*vdd} v(xdut.t1b)={(1-(c1))*vdd}
.nodeset v(xdut.t2)={(c2)*vdd} v(xdut.t2b)={(1-(c2))*vdd}
.nodeset v(xdut.t3)={(c3)*vdd} v(xdut.t3b)={(1-(c3))*vdd}
.nodeset v(xdut.t4)={(c4)*vdd} v(xdut.t4b)={(1-(c4))*vdd}
* start of the operating-point search: each cm_reg's integrator node z sits 1.7 to 1.9 V below
* VDDA at every corner; started from zero, ngspice finds no operating point at fast_hot
.nodeset v(xdut.xfilter.xs1.xcm1.z)={vdd-1.75} v(xdut.xfilter.xsb.xcm2.z)={vdd-1.75}
.nodeset v(xdut.xfilter.xsb.xcm3.z)={vdd-1.75} v(xdut.xfilter.xsa.xcm4.z)={vdd-1.75}
.nodeset v(xdut.xfilter.xsa.xcm5.z)={vdd-1.75}
cadc out 0 2p
cvcm vcm 0 10p

* each code's maximum step is a 150th of its estimated peak time at typical, 3.0 us times 1.084 a
* code, which keeps it under a hundredth of the peak time at fast_hot, because the shape error
* converges only there
.control
set num_threads=1
* when its operating-point search fails, ngspice falls back on a transient; this one ramps the
* supplies over 10 us and runs to 40 us, so that the slow nodes settle before the analysis
optran 1 1 1 20n 40u 10u
save out inp inn

* code 0
tran 5n 35u 0 20n
wrdata step_code0.txt v(out) v(inp)-v(inn)

* code 7
alterparam tstep=21.1u
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=0
alterparam c4=0
reset
tran 8.79n 47.5u 0 35.2n
wrdata step_code7.txt v(out) v(inp)-v(inn)

* code 8
alterparam tstep=22.9u
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=1
alterparam c4=0
reset
tran 9.53n 51.5u 0 38.1n
wrdata step_code8.txt v(out) v(inp)-v(inn)

* code 15
alterparam tstep=40.2u
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=0
reset
tran 16.8n 90.5u 0 67.1n
wrdata step_code15.txt v(out) v(inp)-v(inn)

* code 16
alterparam tstep=43.6u
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=1
reset
tran 18.2n 98.1u 0 72.7n
wrdata step_code16.txt v(out) v(inp)-v(inn)

* code 23
alterparam tstep=76.7u
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=0
alterparam c4=1
reset
tran 32n 173u 0 128n
wrdata step_code23.txt v(out) v(inp)-v(inn)

* code 24
alterparam tstep=83.2u
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=1
alterparam c4=1
reset
tran 34.6n 187u 0 139n
wrdata step_code24.txt v(out) v(inp)-v(inn)

* code 31
alterparam tstep=146u
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
tran 60.9n 329u 0 244n
wrdata step_code31.txt v(out) v(inp)-v(inn)
.endc
.end
