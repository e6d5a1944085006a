tune_dac: tap voltages, settling and power-down leakage
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit: ngspice -b tb/blocks/tune_dac.sp
* slow_cold: mos_ss, res_wcs, cap_wcs, .temp -40, vsup=2.7 vbase=1.7 vspan=2.15
* fast_hot: mos_ff, res_bcs, cap_bcs, .temp 125, vsup=3.6 vbase=1.3 vspan=1.75

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/tune_dac.spice
.temp 27
.param vsup=3.3 vbase=1.45 vspan=1.9
.option method=gear reltol=1e-4

vdd vdd 0 {vsup}
vbase vbase 0 {vbase}
vspan vspan 0 {vspan}

* pd released at 5 us with code 7, then codes 0, 7, 3, 4 and power-down at 20 us intervals
vpd pd 0 dc 0 pwl(0 {vsup} 5u {vsup} 5.01u 0 105u 0 105.01u {vsup})
vt0 t0 0 dc 0 pwl(0 {vsup} 25u {vsup} 25.01u 0 45u 0 45.01u {vsup} 85u {vsup} 85.01u 0)
vt1 t1 0 dc 0 pwl(0 {vsup} 25u {vsup} 25.01u 0 45u 0 45.01u {vsup} 85u {vsup} 85.01u 0)
vt2 t2 0 dc 0 pwl(0 {vsup} 25u {vsup} 25.01u 0 45u 0 45.01u {vsup} 65u {vsup} 65.01u 0 85u 0 85.01u {vsup})
bpdb pdb 0 v={vsup}-v(pd)
bt0b t0b 0 v={vsup}-v(t0)
bt1b t1b 0 v={vsup}-v(t1)
bt2b t2b 0 v={vsup}-v(t2)

xdac t0 t0b t1 t1b t2 t2b pd pdb vbase vspan vtune vdd 0 tune_dac
* gates of six transconductors on each line
cload vtune 0 1p

.control
set num_threads=1
set sep = "_"
set us = "_us"

op
let vs = v(vdd)
set vsup = "$&vs"
let istring = -i(vspan)*1e6
echo "istring_ua = $&istring"

* static tap voltages
foreach k 0 1 2 3 4 5 6 7
  let b0 = ($k - 2*floor($k/2))*$vsup
  let b1 = (floor($k/2) - 2*floor($k/4))*$vsup
  let b2 = floor($k/4)*$vsup
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  op
  let v1 = v(vtune)
  echo "vtune_$k = $&v1"
  set vt$k = "$&v1"
end

* power-down leakage with the references held up, code 7
alter vpd dc = $vsup
op
let ileak_vdd = -i(vdd)*1e9
let ileak_vspan = -i(vspan)*1e9
let ileak_vbase = -i(vbase)*1e9
echo "ipd_vdd_na = $&ileak_vdd"
echo "ipd_vspan_na = $&ileak_vspan"
echo "ipd_vbase_na = $&ileak_vbase"
let v1 = v(vtune)
set vtpd = "$&v1"

* settling to within 1 mV of the static value after each event
save v(vtune)
tran 10n 125u
compose tev values 5u 25u 45u 65u 85u 105u
compose final1 values $vt7 $vt0 $vt7 $vt3 $vt4 $vtpd
let i = 0
foreach ev wake down up fall rise sleep
  let ta = tev[i]
  let tb = ta + 20u
  let j = 0
  foreach line vtune
    let vfinal = final1[i]
    meas tran vstart find v($line) at=$&ta
    let step = abs(vfinal - vstart)
    if step gt 2m
      let err = abs(v($line) - vfinal)
      let tset = -1
      meas tran tset when err=1m cross=last from=$&ta to=$&tb
      meas tran errend find err at=$&tb
      if errend gt 1m
        let tset = -1
      end
      if tset lt 0
        echo "$line after $ev did not settle to 1 mV"
      else
        let tsetus = (tset - ta)*1e6
        echo "settle_$line$sep$ev$us = $&tsetus"
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
