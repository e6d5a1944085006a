bias start-up on a slow supply ramp and on power-down release
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/bias.spice

* ramp to 1 ms, power-down from 1.2 ms to 1.3 ms, end at 1.4 ms
.param ramp=1m pd_on=1.2m pd_off=1.3m

* step pacing
* ngspice stops with "timestep too small" when the boost and bypass timers' inverters switch
* inside a long step. every corner of a pulse source is a breakpoint, so a train of 8 ns
* corners holds the step at a few ns after each power-down edge, through the internal edges that
* follow it (timers and ramps), and leaves the rest of the run at 200 ns
.param pace=8n entry_window=5u release_window=80u
vpace_entry pace_entry 0 pulse(0 1 {pd_on} {pace} {pace} {pace} {4*pace} {entry_window/(4*pace)})
vpace_release pace_release 0 pulse(0 1 {pd_off} {pace} {pace} {pace} {4*pace} {release_window/(4*pace)})
rpace_entry pace_entry 0 1meg
rpace_release pace_release 0 1meg

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpd pd_drive 0 pwl(0 0 {pd_on} 0 {pd_on+20n} {vdd} {pd_off} {vdd} {pd_off+20n} 0)
vpdb pdb_drive 0 pwl(0 0 {ramp} {vdd} {pd_on} {vdd} {pd_on+20n} 0 {pd_off} 0 {pd_off+20n} {vdd})
rpd pd_drive pd 10k
rpdb pdb_drive pdb 10k
xbias pd pdb 0 vdd 0 vdd vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0
+ bias

* gates of the macro's mirrors on each line
xgates_vbp vdd vbp vdd vdd sg13_hv_pmos w=800u l=2u ng=200 ad=232p as=232p pd=1716u ps=1716u
xgates_vbpc vdd vbpc vdd vdd sg13_hv_pmos w=600u l=1u ng=150 ad=174p as=174p pd=1287u ps=1287u
xgates_vbn 0 vbn 0 0 sg13_hv_nmos w=80u l=2u ng=80 ad=23.2p as=23.2p pd=206.4u ps=206.4u
xgates_vbnc 0 vbnc 0 0 sg13_hv_nmos w=60u l=1u ng=60 ad=17.4p as=17.4p pd=154.8u ps=154.8u
xgates_vbnc1 0 vbnc1 0 0 sg13_hv_nmos w=340u l=1u ng=68 ad=98.6p as=98.6p pd=719.4u ps=719.4u
xgates_vbnc2 0 vbnc2 0 0 sg13_hv_nmos w=190u l=1u ng=38 ad=55.1p as=55.1p pd=402u ps=402u
xgates_vbnc3 0 vbnc3 0 0 sg13_hv_nmos w=110u l=1u ng=22 ad=31.9p as=31.9p pd=232.8u ps=232.8u
xgates_vbpc1 vdd vbpc1 vdd vdd sg13_hv_pmos w=670u l=1u ng=134 ad=194.3p as=194.3p pd=1417.7u ps=1417.7u
xgates_vbpc2 vdd vbpc2 vdd vdd sg13_hv_pmos w=380u l=1u ng=76 ad=110.2p as=110.2p pd=804.1u ps=804.1u
xgates_vbpc3 vdd vbpc3 vdd vdd sg13_hv_pmos w=210u l=1u ng=42 ad=60.9p as=60.9p pd=444.4u ps=444.4u
xgates_vbpt vdd vbpt vdd vdd sg13_hv_pmos w=480u l=2u ng=60 ad=139.2p as=139.2p pd=994.8u ps=994.8u
xgates_vbns 0 vbns 0 0 sg13_hv_nmos w=96u l=2u ng=48 ad=27.84p as=27.84p pd=219.8u ps=219.8u

* tune string and vcm pin
xstring_top vspan string_mid 0 rhigh w=0.5u l=34.7u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=34.7u b=0
ctune_top vspan 0 3p
ctune_bottom vbase 0 3p
vsum sum 0 pwl(0 0 {ramp} 1.9)
xsum sum vcm 0 rhigh w=0.5u l=61.7u b=0
cpin vcm 0 10p

* cascoded unit source into a transconductor load diode
xunit_src src_cas vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xunit_srcc src_out vbpc src_cas vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
vsrc_meter src_out src_load 0
xsrc_load src_load src_load 0 0 sg13_hv_nmos w=2.4u l=2u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u

* cascoded unit sink from a pmos diode
xunit_sink sink_cas vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xunit_sinkc sink_out vbnc sink_cas 0 sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vsink_meter sink_load sink_out 0
xsink_load sink_load sink_load vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

.control
set num_threads=1
save i(vsrc_meter) i(vsink_meter) xbias.boosting xbias.bypass
tran 20n 1.4m 0 200n

* the timers must end inside the paced window after release
let boost_end = 0
let bypass_end = 0
meas tran boost_end when v(xbias.boosting)=1 fall=last
meas tran bypass_end when v(xbias.bypass)=1 fall=last
let boost_us = 1e6*(boost_end - 1.3m)
let bypass_us = 1e6*(bypass_end - 1.3m)
echo "boost ends $&boost_us us and filter bypass $&bypass_us us after release"
if boost_end < 1.3m or bypass_end < boost_end or bypass_end > 1.3m + 70u
  echo "a timer after release ends outside the paced window"
  quit 1
end

let src = i(vsrc_meter)
let sink = i(vsink_meter)
meas tran src_final find src at=1.195m
meas tran sink_final find sink at=1.195m
meas tran src_early find src at=1.15m
meas tran src_wake find src at=1.395m
meas tran sink_wake find sink at=1.395m
echo "unit source $&src_final A, unit sink $&sink_final A, after release $&src_wake A and $&sink_wake A"

* worst relative error of the two unit currents
let src_error = abs(src/src_final - 1)
let sink_error = abs(sink/sink_final - 1)
let error = (src_error + sink_error + abs(src_error - sink_error))/2

let running = 1
if src_final < 0.3u
  let running = 0
end
if sink_final < 0.3u
  let running = 0
end
if abs(src_early/src_final - 1) > 0.005
  let running = 0
end
if abs(src_wake/src_final - 1) > 0.01
  let running = 0
end
if abs(sink_wake/sink_final - 1) > 0.01
  let running = 0
end

let ramp_last = 1
meas tran ramp_last when error=0.05 cross=last from=0 to=1.19m
let release_last = 1
meas tran release_last when error=0.05 cross=last from=1.3m to=1.39m

if running = 0
  echo "bias did not start or did not settle"
else
  if ramp_last > 1.19m
    echo "no settling edge found on the ramp"
  else
    let start = 1e6*(ramp_last - 1m)
    if start < 0
      let early = -start
      echo "within 5 % already $&early us before the end of the ramp"
      let start = 0
    end
    echo "t_start_us = $&start"
  end
  if release_last < 1.3m
    echo "no settling edge found after release"
  else
    if release_last > 1.39m
      echo "no settling edge found after release"
    else
      let release = 1e6*(release_last - 1.3m)
      echo "t_release_us = $&release"
    end
  end
end
.endc
.end
