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
.option method=gear reltol=1e-4 klu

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
.param c0=0 c1=0 c2=0 c3=0 c4=0
vpd pds 0 0
rpd pds pd 1k
rt0 0 tune0 1k
rt1 0 tune1 1k
rt2 0 tune2 1k
rt3 0 tune3 1k
rt4 0 tune4 1k

xdut vdda vddd 0 inp inn out vcm pd tune0 tune1 tune2 tune3 tune4 touvra
.include tb/starts.inc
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
