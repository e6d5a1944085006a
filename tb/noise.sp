Touvra output noise at the span edges, 1 kHz to 1 MHz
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
vip inps 0 dc 0.9 ac 1
vin inns 0 0.9
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

* pd low, code set below
.param c0=0 c1=0 c2=0 c3=0 c4=0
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
.include tb/starts.inc
cadc out 0 2p
cvcm vcm 0 10p

* within a span the noise is lowest at the middle taps and highest at the edges (every code at
* typical and fast_hot in a sign-off run of the 32-code sweep), so the eight edge codes give the
* worst code at a quarter of the run time
.control
set num_threads=1
* when its operating-point search fails, ngspice falls back on a transient; this one ramps the
* supplies over 10 us and runs to 40 us, so that the slow nodes settle before the analysis
optran 1 1 1 20n 40u 10u
let worst = 0
let worstcode = -1
foreach code 0 7 8 15 16 23 24 31
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  reset
  noise v(out) vip dec 20 1k 1meg
  let vn = onoise_total*1e6
  echo "code $code: $&vn uV rms"
  if vn > const.worst
    let const.worst = vn
    let const.worstcode = $code
  end
end
setplot const
echo "worst code $&worstcode"
echo "vn_rms_uv = $&worst"
.endc
.end
