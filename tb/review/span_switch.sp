Touvra node pairs after the power-down release and while the span is switched with PD low
* from the project root, with the kit's .spiceinit there and PDK=ihp-sg13g2: ngspice -b tb/review/span_switch.sp (corner from the .lib, .temp and .param lines)
* PD falls at 10 us; TUNE3 rises at 50 us (span 0 to 1), TUNE4 at 70 us (span 1 to 3), TUNE3 falls at 90 us (span 3 to 2)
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
.option method=gear reltol=1e-4 rshunt=1e10

* supplies ramp with pd high, from all nodes at 0 V, because with pd high many nodes float and
* ngspice finds no operating point
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vdd_core})
vip inps 0 pwl(0 0 2u 0.9)
vin inns 0 pwl(0 0 2u 0.9)
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

* code 4, then span switches
vpd pds 0 pwl(0 0 2u {vdd_core} 10u {vdd_core} 10.1u 0)
rpd pds pd 1k
vt0 tune0 0 0
vt1 tune1 0 0
vt2 t2s 0 pwl(0 0 2u {vdd_core})
vt3 t3s 0 pwl(0 0 50u 0 50.1u {vdd_core} 90u {vdd_core} 90.1u 0)
vt4 t4s 0 pwl(0 0 70u 0 70.1u {vdd_core})
rt2 t2s tune2 1k
rt3 t3s tune3 1k
rt4 t4s tune4 1k

xdut vdda vddd 0 inp inn out vcm pd tune0 tune1 tune2 tune3 tune4 touvra
cadc out 0 2p
cvcm vcm 0 10p

.control
set num_threads=1
save out vcm xdut.xfilter.n1p xdut.xfilter.n1n xdut.xfilter.n2p xdut.xfilter.n2n xdut.xfilter.xsb.n3p xdut.xfilter.xsb.n3n xdut.xfilter.n4p xdut.xfilter.n4n xdut.n5p xdut.n5n
* a few ns of maximum step through the supply ramp and the switching edges
tran 1n 110u 0 4n uic
* ngspice measures a window past the end of the record as zero, so a short record prints no figures
let tend = time[length(time)-1]
if tend < 109.9e-6
  echo "record ends at $&tend s, short of 110 us"
  quit
end
let cm1 = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2 - v(vcm)
let cm2 = (v(xdut.xfilter.n2p) + v(xdut.xfilter.n2n))/2 - v(vcm)
let cm3 = (v(xdut.xfilter.xsb.n3p) + v(xdut.xfilter.xsb.n3n))/2 - v(vcm)
let cm4 = (v(xdut.xfilter.n4p) + v(xdut.xfilter.n4n))/2 - v(vcm)
let cm5 = (v(xdut.n5p) + v(xdut.n5n))/2 - v(vcm)
let d1 = v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n)
let d2 = v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n)
let d3 = v(xdut.xfilter.xsb.n3p) - v(xdut.xfilter.xsb.n3n)
let d4 = v(xdut.xfilter.n4p) - v(xdut.xfilter.n4n)
let d5 = v(xdut.n5p) - v(xdut.n5n)
foreach j 1 2 3 4 5
  let abs_d$j = abs(d$j)
end
* the release window opens once the VCM pin is within 10 mV of its level at 45 us, because
* before that every node pair follows the pin up from power-down
meas tran vcm_settled find v(vcm) at=45u
let vcm_error = abs(v(vcm) - vcm_settled)
let vcm_ready = 1
meas tran vcm_ready when vcm_error=10m fall=last from=10u to=45u
if vcm_ready > 44e-6
  echo "VCM not within 10 mV of its settled level before 44 us"
  quit
end
if vcm_ready < 10e-6
  echo "no VCM settling edge found after the release"
  quit
end
let vcm_ready_us = vcm_ready*1e6
echo "release window from $&vcm_ready_us us, VCM within 10 mV of $&vcm_settled V"
foreach j 1 2 3 4 5
  meas tran dmax_$j max d$j from=$&vcm_ready to=45u
  meas tran dmin_$j min d$j from=$&vcm_ready to=45u
  meas tran cmhigh_$j max cm$j from=$&vcm_ready to=45u
  meas tran cmlow_$j min cm$j from=$&vcm_ready to=45u
  meas tran dlate_$j max abs_d$j from=30u to=45u
  let dmax_mv = dmax_$j*1e3
  let dmin_mv = dmin_$j*1e3
  let cmhigh_mv = cmhigh_$j*1e3
  let cmlow_mv = cmlow_$j*1e3
  let dlate_mv = dlate_$j*1e3
  echo "release, n$j: differential $&dmin_mv to $&dmax_mv mV, common mode $&cmlow_mv to $&cmhigh_mv mV from V_CM, differential at most $&dlate_mv mV from 30 us"
end
let release_worst = 0
foreach j 1 2 3 4 5
  if abs(cmhigh_$j) > release_worst
    let release_worst = abs(cmhigh_$j)
  end
  if abs(cmlow_$j) > release_worst
    let release_worst = abs(cmlow_$j)
  end
end
let release_worst_mv = release_worst*1e3
echo "worst common-mode excursion after the release: $&release_worst_mv mV"
let worst = 0
foreach edge 50 70 90
  let ta = $edge*1e-6 - 5e-6
  let tb = $edge*1e-6
  let tc = $edge*1e-6 + 20e-6
  foreach j 1 2 3 4 5
    meas tran before_$j avg cm$j from=$&ta to=$&tb
    meas tran high_$j max cm$j from=$&tb to=$&tc
    meas tran low_$j min cm$j from=$&tb to=$&tc
    let up = high_$j - before_$j
    let down = before_$j - low_$j
    let move = up
    if down > up
      let move = down
    end
    let move_mv = move*1e3
    echo "switch at $edge us, n$j: common mode moves by $&move_mv mV"
    if move > worst
      let worst = move
    end
  end
end
let worst_mv = worst*1e3
echo "worst common-mode move: $&worst_mv mV"
.endc
.end
