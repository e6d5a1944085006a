Touvra step response at tune codes 0, 16 and 31
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/gm_in.spice
.include netlist/gm_out.spice
.include netlist/cm_reg.spice
.include netlist/bias.spice
.include netlist/level_shift.spice
.include netlist/tune_dac.spice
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

* 50 mV differential step through 1 kohm and 2 pF of pin capacitance, 100 ns edges, late enough
* for slow modes to settle when ngspice falls back to a transient operating point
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
cadc out 0 2p
cvcm vcm 0 10p

.control
set num_threads=1
save out inp inn

* code 0
tran 20n 50u 0 100n
wrdata step_code0.txt v(out) v(inp)-v(inn)

* code 16
alterparam tstep=40u
alterparam c4=1
reset
tran 40n 100u 0 200n
wrdata step_code16.txt v(out) v(inp)-v(inn)

* code 31
alterparam tstep=120u
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
reset
tran 100n 230u 0 400n
wrdata step_code31.txt v(out) v(inp)-v(inn)
.endc
.end
