Touvra step response at one tune code, with the input common mode and the VCM pin load as parameters
* from the project root, with the kit's .spiceinit there and PDK=ihp-sg13g2: ngspice -b tb/crossings/step.sp (corner from the .lib, .temp and .param lines)
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vdd_core=1.2
.param code=0 vin_cm=0.9 ivcm=0 resolution=150 record=5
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
.option method=gear reltol=1e-4 rshunt=1e10

* timing as in the step bench: peak time estimated at 3.0 us times 1.084 a code, the step after at
* least 20 us or four estimates, the record five estimates past it, the maximum step a 150th of
* the estimate (a 30th serves a peak time alone)
.param estimate={3u*pwr(1.084, code)}
.param tstep={max(20u, 4*estimate)}
.csparam estimate={estimate} tstep={tstep} resolution={resolution} record={record}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* 50 mV differential step through 1 kohm and 2 pF of pin capacitance, 100 ns edges
vip inps 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+0.1u} {vin_cm+0.025})
vin inns 0 pwl(0 {vin_cm} {tstep} {vin_cm} {tstep+0.1u} {vin_cm-0.025})
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

* core-domain pins through 1 kohm
vpd pds 0 0
vt0 t0s 0 {(code - 2*floor(code/2))*vdd_core}
vt1 t1s 0 {(floor(code/2) - 2*floor(code/4))*vdd_core}
vt2 t2s 0 {(floor(code/4) - 2*floor(code/8))*vdd_core}
vt3 t3s 0 {(floor(code/8) - 2*floor(code/16))*vdd_core}
vt4 t4s 0 {floor(code/16)*vdd_core}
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
.nodeset v(xdut.t0)={(code - 2*floor(code/2))*vdd} v(xdut.t0b)={(1-(code - 2*floor(code/2)))*vdd}
.nodeset v(xdut.t1)={(floor(code/2) - 2*floor(code/4))*vdd} v(xdut.t1b)={(1-(floor(code/2) - 2*floor(code/4)))*vdd}
.nodeset v(xdut.t2)={(floor(code/4) - 2*floor(code/8))*vdd} v(xdut.t2b)={(1-(floor(code/4) - 2*floor(code/8)))*vdd}
.nodeset v(xdut.t3)={(floor(code/8) - 2*floor(code/16))*vdd} v(xdut.t3b)={(1-(floor(code/8) - 2*floor(code/16)))*vdd}
.nodeset v(xdut.t4)={(floor(code/16))*vdd} v(xdut.t4b)={(1-(floor(code/16)))*vdd}
* start of the operating-point search: each cm_reg's integrator node z sits 1.7 to 1.9 V below
* VDDA at every corner; started from zero, ngspice finds no operating point at fast_hot
.nodeset v(xdut.xfilter.xs1.xcm1.z)={vdd-1.75} v(xdut.xfilter.xsb.xcm2.z)={vdd-1.75}
.nodeset v(xdut.xfilter.xsb.xcm3.z)={vdd-1.75} v(xdut.xfilter.xsa.xcm4.z)={vdd-1.75}
.nodeset v(xdut.xfilter.xsa.xcm5.z)={vdd-1.75}
cadc out 0 2p
cvcm vcm 0 10p
* positive ivcm draws current out of the pin
ivcm vcm 0 dc {ivcm}

.control
set num_threads=1
* when its operating-point search fails, ngspice falls back on a transient; this one ramps the
* supplies over 10 us and runs to 40 us, so that the slow nodes settle before the analysis
optran 1 1 1 20n 40u 10u
save out inp inn vcm
let stop = tstep + record*estimate
let max_step = estimate/resolution
let print_step = max_step/4
tran $&print_step $&stop 0 $&max_step
wrdata step.txt v(out) v(inp)-v(inn) v(vcm)
.endc
.end
