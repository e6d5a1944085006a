bias_lines: switched cascode lines across a span change, with the shared cascode lines
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit copied there: ngspice -b tb/blocks/bias_lines.sp
* slow_cold: mos_ss, res_wcs, cap_wcs, .temp -40, vdd=2.7
* fast_hot: mos_ff, res_bcs, cap_bcs, .temp 125, vdd=3.6

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/bias.spice
.temp 27
.param vdd=3.3
* 10 gohm shunts as in the sign-off configuration, without which the operating point fails
* at typical
.option method=gear reltol=1e-4 rshunt=1e10
.csparam vsup={vdd}

* span 0 until 10 us, span 3 (every group off) until 40 us, then span 0 again
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vt t3 0 pwl(0 0 10u 0 10.02u {vdd} 40u {vdd} 40.02u 0)
vtb t3b 0 pwl(0 {vdd} 10u {vdd} 10.02u 0 40u 0 40.02u {vdd})
xbias pd pdb t3 t3b t3 t3b vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0
+ bias

* gate loads of the switched groups, the degenerated tails and sinks
xgates_vbnc1 0 vbnc1 0 0 sg13_hv_nmos w=340u l=1u ng=68 ad=98.6p as=98.6p pd=719.4u ps=719.4u
xgates_vbnc2 0 vbnc2 0 0 sg13_hv_nmos w=190u l=1u ng=38 ad=55.1p as=55.1p pd=402u ps=402u
xgates_vbnc3 0 vbnc3 0 0 sg13_hv_nmos w=110u l=1u ng=22 ad=31.9p as=31.9p pd=232.8u ps=232.8u
xgates_vbpc1 vdd vbpc1 vdd vdd sg13_hv_pmos w=670u l=1u ng=134 ad=194.3p as=194.3p pd=1417.7u ps=1417.7u
xgates_vbpc2 vdd vbpc2 vdd vdd sg13_hv_pmos w=380u l=1u ng=76 ad=110.2p as=110.2p pd=804.1u ps=804.1u
xgates_vbpc3 vdd vbpc3 vdd vdd sg13_hv_pmos w=210u l=1u ng=42 ad=60.9p as=60.9p pd=444.4u ps=444.4u
xgates_vbpt vdd vbpt vdd vdd sg13_hv_pmos w=480u l=2u ng=60 ad=139.2p as=139.2p pd=994.8u ps=994.8u
xgates_vbns 0 vbns 0 0 sg13_hv_nmos w=96u l=2u ng=48 ad=27.84p as=27.84p pd=219.8u ps=219.8u
xgates_vbpc vdd vbpc vdd vdd sg13_hv_pmos w=600u l=1u ng=150 ad=174p as=174p pd=1287u ps=1287u
xgates_vbnc 0 vbnc 0 0 sg13_hv_nmos w=60u l=1u ng=60 ad=17.4p as=17.4p pd=154.8u ps=154.8u

* tune string and vcm pin
xstring_top vspan string_mid 0 rhigh w=0.5u l=34.7u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=34.7u b=0
vsum sum 0 1.9
xsum sum vcm 0 rhigh w=0.5u l=61.7u b=0
cpin vcm 0 10p

.control
set num_threads=1
save vbnc vbpc vbnc1 vbnc2 vbnc3 vbpc1 vbpc2 vbpc3
tran 5n 70u 0 10n

* static levels at span 0 are the operating point at t = 0
let levels = vector(6)
let levels[0] = v(vbnc1)[0]
let levels[1] = v(vbnc2)[0]
let levels[2] = v(vbnc3)[0]
let levels[3] = v(vbpc1)[0]
let levels[4] = v(vbpc2)[0]
let levels[5] = v(vbpc3)[0]
let rails = vector(6)*0
let rails[3] = vsup
let rails[4] = vsup
let rails[5] = vsup
let vbnc_dc = v(vbnc)[0]
let vbpc_dc = v(vbpc)[0]
echo "levels at span 0: vbnc $&vbnc_dc, vbpc $&vbpc_dc, vbnc1..3 and vbpc1..3 $&levels"

* shared lines against their static levels
let move_n = abs(v(vbnc) - vbnc_dc)
let move_p = abs(v(vbpc) - vbpc_dc)
let dip_n = 1000*vecmax(move_n)
let dip_p = 1000*vecmax(move_p)
echo "shared_vbnc_move_mv = $&dip_n"
echo "shared_vbpc_move_mv = $&dip_p"

* each switched line must be at its rail 5 us after the 10 us change, and back within 5 mV
* of its static level within 5 us of the 40 us change, staying there
let worst_off = 0
let worst_on = 0
let k = 0
foreach line vbnc1 vbnc2 vbnc3 vbpc1 vbpc2 vbpc3
  let rail = rails[k]
  let level = levels[k]
  let off_at = 1
  meas tran off_at find v($line) at=15u
  let off_mv = 1000*abs(off_at - rail)
  let err_on = abs(v($line) - level)
  let late_on = 1
  meas tran late_on max err_on from=45u to=70u
  let last_out = 0
  meas tran last_out when err_on=5m cross=last from=40u to=70u
  let settle = 0
  if last_out > 40u
    let settle = 1e6*(last_out - 40u)
  end
  if late_on > 5m
    let settle = 100
  end
  echo "$line: off error at 5 us $&off_mv mV, within 5 mV after $&settle us"
  if off_mv > worst_off
    let worst_off = off_mv
  end
  if settle > worst_on
    let worst_on = settle
  end
  let k = k + 1
end
echo "switched_off_error_mv = $&worst_off"
echo "switched_on_settle_us = $&worst_on"
.endc
.end
