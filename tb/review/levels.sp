Touvra operating-point levels of the whole macro
* from the project root, with the kit's .spiceinit there and PDK=ihp-sg13g2: ngspice -b tb/review/levels.sp (corner from the .lib, .temp and .param lines, codes from the codes list)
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
.option method=gear reltol=1e-4
.csparam vcore={vdd_core}
.csparam vsup={vdd}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* whole macro, inputs at 0.9 V
vip inps 0 0.9
vin inns 0 0.9
rip inps inp 1k
rin inns inn 1k
vpd pd 0 0
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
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
set codes = ( 0 1 31 )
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
  op
  echo "== code $code, inputs at 0.9 V"

  * macro references and tune lines
  let x = v(xdut.vbase)
  echo "macro_vbase = $&x"
  let x = v(xdut.xbias.base_ref)
  echo "macro_base_ref = $&x"
  let x = v(xdut.vspan)
  echo "macro_vspan = $&x"
  let x = v(xdut.xbias.span_ref)
  echo "macro_span_ref = $&x"
  let x = v(xdut.xdac.top)
  echo "macro_string_top = $&x"
  let x = v(xdut.xdac.tap15)
  echo "macro_tap15 = $&x"
  let x = v(xdut.xdac.tap0)
  echo "macro_tap0 = $&x"
  let x = v(xdut.vtune)
  echo "macro_vtune = $&x"
  let x = v(xdut.vtune2)
  echo "macro_vtune2 = $&x"
  let x = v(xdut.vbase) - v(xdut.xbias.base_ref)
  echo "macro_vbase_error = $&x"
  let x = v(xdut.vspan) - v(xdut.xbias.span_ref)
  echo "macro_vspan_error = $&x"
  let x = v(xdut.vspan) - v(xdut.vbase)
  echo "macro_span = $&x"
  let x = v(xdut.vtune) - v(xdut.vbase)
  echo "macro_vtune_above_vbase = $&x"
  let x = vsup - v(xdut.vspan)
  echo "macro_vdd_minus_vspan = $&x"
  let x = @n.xdut.xbias.xspan_src.nsg13_hv_pmos[vsat]
  echo "macro_span_source_vds_minus_vdsat = $&x"
  let x = @n.xdut.xbias.xspan_sinkc.nsg13_hv_nmos[vsat]
  echo "macro_span_sink_cascode_vds_minus_vdsat = $&x"
  let x = @n.xdut.xbias.xbase_src.nsg13_hv_pmos[vsat]
  echo "macro_base_source_vds_minus_vdsat = $&x"
  let x = v(xdut.vbp)
  echo "macro_vbp = $&x"
  let x = v(xdut.vbpc)
  echo "macro_vbpc = $&x"
  let x = v(xdut.vbn)
  echo "macro_vbn = $&x"
  let x = v(xdut.vbnc)
  echo "macro_vbnc = $&x"
  let x = v(vcm)
  echo "macro_vcm = $&x"
  let x = v(out)
  echo "macro_out = $&x"

  * macro node common modes
  let x = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2
  echo "macro_n1_cm = $&x"
  let x = (v(xdut.xfilter.n2p) + v(xdut.xfilter.n2n))/2
  echo "macro_n2_cm = $&x"
  let x = (v(xdut.xfilter.xsb.n3p) + v(xdut.xfilter.xsb.n3n))/2
  echo "macro_n3_cm = $&x"
  let x = (v(xdut.xfilter.n4p) + v(xdut.xfilter.n4n))/2
  echo "macro_n4_cm = $&x"
  let x = (v(xdut.n5p) + v(xdut.n5n))/2
  echo "macro_n5_cm = $&x"

  * macro loads: v_com, source, and m_t overdrive with body effect
  let x = v(xdut.xfilter.xt0.vcom)
  echo "macro_t0_vcom = $&x"
  let x = v(xdut.xfilter.xs1.xt1.vcom)
  echo "macro_t1_vcom = $&x"
  let x = v(xdut.xfilter.xsb.xt2.vcom)
  echo "macro_t2_vcom = $&x"
  let x = v(xdut.xfilter.xsb.xt3.vcom)
  echo "macro_t3_vcom = $&x"
  let x = v(xdut.xfilter.xsa.xt4.vcom)
  echo "macro_t4_vcom = $&x"
  let x = v(xdut.xfilter.xsa.xt5.vcom)
  echo "macro_t5_vcom = $&x"
  let x = v(xdut.xfilter.xsa.xt5.sa)
  echo "macro_t5_source = $&x"
  let x = @n.xdut.xfilter.xt0.xmt.nsg13_hv_nmos[vth]
  echo "macro_t0_mt_vth = $&x"
  let x = v(xdut.vtune) - v(xdut.xfilter.xt0.vcom) - @n.xdut.xfilter.xt0.xmt.nsg13_hv_nmos[vth]
  echo "macro_t0_mt_overdrive = $&x"
  let x = v(xdut.vtune) - v(xdut.xfilter.xsa.xt5.vcom) - @n.xdut.xfilter.xsa.xt5.xmt.nsg13_hv_nmos[vth]
  echo "macro_t5_mt_overdrive = $&x"

end
.endc
.end
