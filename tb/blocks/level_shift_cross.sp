level_shift: switching at vdd 3.6 v with vdd_core 1.08 v, ss, -40 c
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit: ngspice -b tb/blocks/level_shift_cross.sp

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include netlist/level_shift.spice
.temp -40
.param vsup=3.6 vdd_core=1.08
.option method=gear reltol=1e-4

vdd vdd 0 {vsup}
vcore vdd_core 0 {vdd_core}
vin in 0 pwl(0 0 1u 0 1.01u {vdd_core} 11u {vdd_core} 11.01u 0)

xshift in out outb vdd_core vdd 0 level_shift
* tree gates of one tune bit
cout out 0 100f
coutb outb 0 100f

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdd) v(vdd_core) i(vdd) i(vcore)
tran 2n 21u

let vs = v(vdd)[0]
let vc = v(vdd_core)[0]
let vhalf = vc/2
let vhigh = 0.9*vs
let vlow = 0.1*vs

* in rising, out to vdd and outb to vss
meas tran tin when v(in)=$&vhalf rise=1
let tout = -1
let toutb = -1
meas tran tout when v(out)=$&vhigh rise=1
meas tran toutb when v(outb)=$&vlow fall=1
meas tran vout find v(out) at=10.9u
meas tran voutb find v(outb) at=10.9u
meas tran idd find i(vdd) at=10.9u
meas tran icore find i(vcore) at=10.9u
let ok = (abs(vout - vs) lt 10m)*(abs(voutb) lt 10m)
let istatic = (abs(idd) + abs(icore))*1e9
echo "rise_rails_reached = $&ok"
if tout lt 0
  echo "out did not rise"
else
  let dt = (tout - tin)*1e9
  echo "rise_out_ns = $&dt"
end
if toutb lt 0
  echo "outb did not fall"
else
  let dt = (toutb - tin)*1e9
  echo "rise_outb_ns = $&dt"
end
echo "rise_static_na = $&istatic"

* in falling, out to vss and outb to vdd
meas tran tin when v(in)=$&vhalf fall=1
let tout = -1
let toutb = -1
meas tran tout when v(out)=$&vlow fall=1
meas tran toutb when v(outb)=$&vhigh rise=1
meas tran vout find v(out) at=20.9u
meas tran voutb find v(outb) at=20.9u
meas tran idd find i(vdd) at=20.9u
meas tran icore find i(vcore) at=20.9u
let ok = (abs(vout) lt 10m)*(abs(voutb - vs) lt 10m)
let istatic = (abs(idd) + abs(icore))*1e9
echo "fall_rails_reached = $&ok"
if tout lt 0
  echo "out did not fall"
else
  let dt = (tout - tin)*1e9
  echo "fall_out_ns = $&dt"
end
if toutb lt 0
  echo "outb did not rise"
else
  let dt = (toutb - tin)*1e9
  echo "fall_outb_ns = $&dt"
end
echo "fall_static_na = $&istatic"
.endc

.end
