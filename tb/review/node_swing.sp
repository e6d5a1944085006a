Touvra internal node swing on a step and at the gain-peak tone
* from the project root, with the kit's .spiceinit there and PDK=ihp-sg13g2: ngspice -b tb/review/node_swing.sp (corner from the .lib, .temp and .param lines, codes from the codes list)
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

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

* stimulus: 50 mV differential step at 5 us, or a tone, weighted by the dc levels of kstep, ktone, kfreq
vstp stp 0 pwl(0 0 5u 0 5.1u 0.025)
vkstep kstep 0 1
vktone ktone 0 0
vkfreq kfreq 0 1e5
bip inps 0 v = 0.9 + v(kstep)*v(stp) + v(ktone)*sin(6.283185307*v(kfreq)*time)
bin inns 0 v = 0.9 - v(kstep)*v(stp) - v(ktone)*sin(6.283185307*v(kfreq)*time)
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
set codes = ( 4 26 )
set us = "_us"
save out vcm xdut.xfilter.n1p xdut.xfilter.n1n xdut.xfilter.n2p xdut.xfilter.n2n
+ xdut.xfilter.xsb.n3p xdut.xfilter.xsb.n3n xdut.xfilter.n4p xdut.xfilter.n4n xdut.n5p xdut.n5n
+ xdut.xfilter.d0p xdut.xfilter.d0n xdut.xfilter.xs1.d1p xdut.xfilter.xs1.d1n
+ xdut.xfilter.xsb.d2p xdut.xfilter.xsb.d2n xdut.xfilter.xsb.d3p xdut.xfilter.xsb.d3n
+ xdut.xfilter.xsa.d4p xdut.xfilter.xsa.d4n xdut.xfilter.xsa.d5p xdut.xfilter.xsa.d5n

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

  * step
  alter vkstep dc = 1
  alter vktone dc = 0
  let tstop = 12u + 4.2*(2u + $code*1u)
  let tstep = tstop/2000
  tran $&tstep $&tstop
  let tpk = -1
  meas tran tpk max_at v(out) from=5.05u to=$&tstop
  if tpk lt 0
    echo "code $code: no peak found"
    destroy all
    continue
  end
  meas tran vbase find v(out) at=5u
  meas tran vpk max v(out) from=5.05u to=$&tstop
  let tpkus = (tpk - 5.05u)*1e6
  let gain = (vpk - vbase)/(0.930*0.05)
  echo "tpk_code$code$us = $&tpkus"
  echo "gain_code$code = $&gain"
  set tpkv = "$&tpkus"
  set gainv = "$&gain"

  let n1 = v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n)
  let n2 = v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n)
  let n3 = v(xdut.xfilter.xsb.n3p) - v(xdut.xfilter.xsb.n3n)
  let n4 = v(xdut.xfilter.n4p) - v(xdut.xfilter.n4n)
  let n5 = v(xdut.n5p) - v(xdut.n5n)
  let d0 = v(xdut.xfilter.d0p) - v(xdut.xfilter.d0n)
  let d1 = v(xdut.xfilter.xs1.d1p) - v(xdut.xfilter.xs1.d1n)
  let d2 = v(xdut.xfilter.xsb.d2p) - v(xdut.xfilter.xsb.d2n)
  let d3 = v(xdut.xfilter.xsb.d3p) - v(xdut.xfilter.xsb.d3n)
  let d4 = v(xdut.xfilter.xsa.d4p) - v(xdut.xfilter.xsa.d4n)
  let d5 = v(xdut.xfilter.xsa.d5p) - v(xdut.xfilter.xsa.d5n)
  let outd = v(out) - v(vcm)
  meas tran base find outd at=5u
  meas tran high max outd from=5.05u to=$&tstop
  meas tran low min outd from=5.05u to=$&tstop
  let outdev = max(abs(high - base), abs(low - base))
  set outdevv = "$&outdev"
  foreach node outd n1 n2 n3 n4 n5 d0 d1 d2 d3 d4 d5
    meas tran base find $node at=5u
    meas tran high max $node from=5.05u to=$&tstop
    meas tran low min $node from=5.05u to=$&tstop
    let dev = max(abs(high - base), abs(low - base))
    let ratio = dev/$outdevv
    let devmv = dev*1e3
    echo "step code $code $node swing_mv $&devmv ratio $&ratio"
  end
  destroy all

  * tone at the gain peak, sized for 1 Vpp at out
  let freq = 2.581*0.9574/(6.283185307*$tpkv*1e-6)
  let amp = 0.5/(1.446*$gainv)/2
  alter vkstep dc = 0
  alter vktone dc = $&amp
  alter vkfreq dc = $&freq
  let period = 1/freq
  let tstop = 6*$tpkv*1e-6 + 3*period
  let tstep = period/200
  let tfrom = tstop - 2*period
  let freqk = freq/1e3
  let ampm = amp*1e3
  echo "tone code $code freq_khz $&freqk amp_in_mv_per_side $&ampm"
  tran $&tstep $&tstop
  let n1 = v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n)
  let n2 = v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n)
  let n3 = v(xdut.xfilter.xsb.n3p) - v(xdut.xfilter.xsb.n3n)
  let n4 = v(xdut.xfilter.n4p) - v(xdut.xfilter.n4n)
  let n5 = v(xdut.n5p) - v(xdut.n5n)
  let d0 = v(xdut.xfilter.d0p) - v(xdut.xfilter.d0n)
  let d1 = v(xdut.xfilter.xs1.d1p) - v(xdut.xfilter.xs1.d1n)
  let d2 = v(xdut.xfilter.xsb.d2p) - v(xdut.xfilter.xsb.d2n)
  let d3 = v(xdut.xfilter.xsb.d3p) - v(xdut.xfilter.xsb.d3n)
  let d4 = v(xdut.xfilter.xsa.d4p) - v(xdut.xfilter.xsa.d4n)
  let d5 = v(xdut.xfilter.xsa.d5p) - v(xdut.xfilter.xsa.d5n)
  let outd = v(out) - v(vcm)
  meas tran high max outd from=$&tfrom to=$&tstop
  meas tran low min outd from=$&tfrom to=$&tstop
  let outdev = (high - low)/2
  set outdevv = "$&outdev"
  foreach node outd n1 n2 n3 n4 n5 d0 d1 d2 d3 d4 d5
    meas tran high max $node from=$&tfrom to=$&tstop
    meas tran low min $node from=$&tfrom to=$&tstop
    let dev = (high - low)/2
    let ratio = dev/$outdevv
    let devmv = dev*1e3
    echo "tone code $code $node swing_mv $&devmv ratio $&ratio"
  end
  destroy all
end
.endc
.end
