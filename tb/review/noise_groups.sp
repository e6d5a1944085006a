Touvra output noise by generator at tune codes 0 and 31, 1 kHz to 1 MHz
* from the project root, with the kit's .spiceinit there and PDK=ihp-sg13g2: ngspice -b tb/review/noise_groups.sp (corner from the .lib, .temp and .param lines, listings in the folder named by outdir, which must exist)
* python3 -m touvra.review.noise_groups build/noise_groups/code0.txt sums the listing by device group
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vdd_core=1.2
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

* the 10 Gohm shunts of the sign-off runs, for the same operating point as the noise bench
.option method=gear reltol=1e-4 rshunt=1e10
.csparam vcore={vdd_core}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* quiet inputs at 0.9 V through 1 kohm and 2 pF of pin capacitance
vip inps 0 dc 0.9 ac 1
vin inns 0 0.9
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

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
set outdir = build/noise_groups
set codes = ( 0 31 )
set txt = ".txt"

foreach code $codes
  let b0 = ($code - 2*floor($code/2))*vcore
  let b1 = (floor($code/2) - 2*floor($code/4))*vcore
  let b2 = (floor($code/4) - 2*floor($code/8))*vcore
  let b3 = (floor($code/8) - 2*floor($code/16))*vcore
  let b4 = floor($code/16)*vcore
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4

  * a non-zero last argument keeps every generator's integrated noise in the second plot
  noise v(out) vip dec 20 1k 1meg 1
  print all > $outdir/code$code$txt
  let vn = onoise_total*1e6
  echo "code $code: $&vn uV rms"
  destroy all
end
.endc
.end
