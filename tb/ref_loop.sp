bias reference buffers, loop gain of vcm, vbase and vspan
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/bias.spice

vdd vdd 0 {vdd}
vpd pd_drive 0 0
vpdb pdb_drive 0 {vdd}
rpd pd_drive pd 10k
rpdb pdb_drive pdb 10k
xbias pd pdb 0 vdd 0 vdd vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0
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

* tune string, 330 kohm, and tune-line gates at its ends
xstring_top vspan string_mid 0 rhigh w=0.5u l=50.9u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=50.9u b=0
ctune_top vspan 0 3p
ctune_bottom vbase 0 3p

* vcm pin and the difference amplifier's reference resistor from its 1.9 v node
vsum sum 0 1.9
xsum sum vcm 0 rhigh w=0.5u l=61.7u b=0
cpin vcm 0 10p
iext vcm 0 dc 0

* each loop is opened across its 2 kohm probe resistor. a floating current across it equals a
* series voltage in the feedback path, and the gate side is far above the output impedance,
* so the loop gain is -v(out)/v(sense)
icm vcm xbias.cm_sense dc 0 ac 0
ibase vbase xbias.base_sense dc 0 ac 0
ispan vspan xbias.span_sense dc 0 ac 0

.control
set num_threads=1
save vcm vbase vspan xbias.cm_sense xbias.base_sense xbias.span_sense
let pm_all = vector(9)
let failed = 0
let k = 0

* pin current out of vcm, none and 10 ua either way
foreach load 0 10u -10u
  alter iext dc = $load

  alter @icm[acmag] = 1
  alter @ibase[acmag] = 0
  alter @ispan[acmag] = 0
  ac dec 40 10 1g
  let loop_gain = -v(vcm)/v(xbias.cm_sense)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let phase_cross = 1000
  meas ac phase_cross find phase_deg when gain_db=0 fall=1
  if phase_cross > 360
    let failed = 1
  end
  let margin = 180 + phase_cross
  let pm_all[k] = margin
  echo "vcm loop, pin load $load A: $&margin deg"
  let k = k + 1

  alter @icm[acmag] = 0
  alter @ibase[acmag] = 1
  ac dec 40 10 1g
  let loop_gain = -v(vbase)/v(xbias.base_sense)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let phase_cross = 1000
  meas ac phase_cross find phase_deg when gain_db=0 fall=1
  if phase_cross > 360
    let failed = 1
  end
  let margin = 180 + phase_cross
  let pm_all[k] = margin
  echo "vbase loop: $&margin deg"
  let k = k + 1

  alter @ibase[acmag] = 0
  alter @ispan[acmag] = 1
  ac dec 40 10 1g
  let loop_gain = -v(vspan)/v(xbias.span_sense)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let phase_cross = 1000
  meas ac phase_cross find phase_deg when gain_db=0 fall=1
  if phase_cross > 360
    let failed = 1
  end
  let margin = 180 + phase_cross
  let pm_all[k] = margin
  echo "vspan loop: $&margin deg"
  let k = k + 1
end

if failed > 0
  echo "no unity-gain crossing found in one of the loops"
else
  let pm = vecmin(pm_all)
  echo "pm_deg = $&pm"
end
.endc
.end
