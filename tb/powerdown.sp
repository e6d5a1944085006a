Touvra power-down current of both supplies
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
* no operating point is needed here, so the shunts that help it elsewhere are made negligible
.option rshunt=1e15

* supplies ramp up with pd already high; the run starts from all nodes at 0 V, because with pd
* high many nodes float and ngspice finds no operating point
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd_core})

* quiet inputs at 0.9 V through 1 kohm and 2 pF of pin capacitance, ramped with the supplies
vip inps 0 pwl(0 0 2u 0.9)
vin inns 0 pwl(0 0 2u 0.9)
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

* pd high, code 16
vpd pds 0 pwl(0 0 2u {vdd_core})
vt4 t4s 0 pwl(0 0 2u {vdd_core})
rpd pds pd 1k
rt0 0 tune0 1k
rt1 0 tune1 1k
rt2 0 tune2 1k
rt3 0 tune3 1k
rt4 t4s tune4 1k

xdut vdda vddd 0 inp inn out vcm pd tune0 tune1 tune2 tune3 tune4 touvra
cadc out 0 2p
cvcm vcm 0 10p

.control
set num_threads=1
save vdda#branch vddd#branch
* a maximum step of a few ns through the supply ramp, where a long one stops ngspice
tran 1n 60u 0 4n uic
meas tran ia avg i(vdda) from=50u to=60u
meas tran id avg i(vddd) from=50u to=60u
let ipd = -(ia + id)*1e6
echo "power-down current, VDDA $&ia A, VDDD $&id A"
echo "ipd_ua = $&ipd"
.endc
.end
