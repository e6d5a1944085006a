out_stage_thd: distortion of the followers and the difference amplifier at 1 Vpp differential, 100 kHz
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit: ngspice -b tb/blocks/out_stage_thd.sp
* slow_cold: mos_ss, res_wcs, cap_wcs, .temp -40, vdd=2.7
* fast_hot: mos_ff, res_bcs, cap_bcs, .temp 125, vdd=3.6

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/opamp2.spice
.include netlist/out_buf.spice
.include netlist/bias.spice
.temp 27
.param vdd=3.3 vdd_core=1.2
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8
* the 10 gohm shunts of the sign-off runs, without which the bias block finds no operating point
.option rshunt=1e10

vdd vdd 0 {vdd}

* bias block, driven as the level shifter would drive it
vpd pd_drive 0 0
vpdb pdb_drive 0 {vdd}
rpd pd_drive pd 10k
rpdb pdb_drive pdb 10k
xbias pd pdb 0 pdb 0 pdb vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0 bias
xstring_top vspan string_mid 0 rhigh w=0.5u l=34.7u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=34.7u b=0
cpin vcm 0 10p

* n5 at 0.25 v peak per side
vn5p n5p vcm dc 0 sin(0 0.25 100k)
vn5n n5n vcm dc 0 sin(0 -0.25 100k)

xbuf n5p n5n vcm sump sumn out vbp vdd 0 out_buf
xamp sump sumn out vbp vbpc pd vdd 0 opamp2
cadc out 0 2p

.control
set num_threads=1
save v(out) v(vcm)
tran 5n 50u 30u 5n

* two whole periods on a uniform grid
linearize v(out) v(vcm)
let samples = length(time) - 1
let t = time[0,samples-1]
let y = v(out)[0,samples-1]
let w = 2*pi*100e3

let reference = v(vcm)[0,samples-1]
let offset_mv = 1000*(mean(y) - mean(reference))
let y = y - mean(y)
let h1 = 2*sqrt(mean(y*sin(w*t))^2 + mean(y*cos(w*t))^2)
let distortion = 0
let k = 2
repeat 8
  let hk = 2*sqrt(mean(y*sin(k*w*t))^2 + mean(y*cos(k*w*t))^2)
  let distortion = distortion + hk^2
  let k = k + 1
end
let thd_pct = 100*sqrt(distortion)/h1
let gain = h1/0.5

echo "thd_pct = $&thd_pct"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc

.end
