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
.csparam vcore={vdd_core}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* 50 mV differential step through 1 kohm, 100 ns edges
vip inps 0 pwl(0 0.9 5u 0.9 5.1u 0.925)
vin inns 0 pwl(0 0.9 5u 0.9 5.1u 0.875)
rip inps inp 1k
rin inns inn 1k

* core-domain pins through 1 kohm
vpd pds 0 0
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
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
save out

* code 0
tran 20n 30u
wrdata step_code0.txt v(out)

* code 16
alter vt4 dc = $&vcore
tran 40n 60u
wrdata step_code16.txt v(out)

* code 31
alter vt0 dc = $&vcore
alter vt1 dc = $&vcore
alter vt2 dc = $&vcore
alter vt3 dc = $&vcore
tran 100n 110u
wrdata step_code31.txt v(out)
.endc
.end
