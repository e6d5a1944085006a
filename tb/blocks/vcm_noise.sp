vcm_noise: output noise of the vcm reference and buffer, 1 kHz to 1 MHz, with the vcm pin's load
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit copied there: ngspice -b tb/blocks/vcm_noise.sp
* slow_cold: mos_ss, res_wcs, cap_wcs, .temp -40, vdd=2.7
* fast_hot: mos_ff, res_bcs, cap_bcs, .temp 125, vdd=3.6
* out = vcm + (n5p - n5n), so the figure is also the vcm share of the output noise

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/bias.spice
.temp 27
.param vdd=3.3
* 10 gohm shunts as in the sign-off configuration, without which the operating point fails
* at typical
.option method=gear reltol=1e-4 rshunt=1e10

* .noise needs an input source, only its output noise is used
vdd vdd 0 dc {vdd} ac 1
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

* tune string
xstring_top vspan string_mid 0 rhigh w=0.5u l=34.7u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=34.7u b=0
ctune_top vspan 0 3p
ctune_bottom vbase 0 3p

* vcm pin and the difference amplifier's reference resistor from its 1.9 V node
vsum sum 0 1.9
xsum sum vcm 0 rhigh w=0.5u l=61.7u b=0
cpin vcm 0 10p
iext vcm 0 dc 0

.control
set num_threads=1
op
let level = v(vcm)
echo "vcm level $&level V"

noise v(vcm) vdd dec 20 1k 1meg
setplot noise2
let total = onoise_total
if total > 0
  let uv = 1e6*total
  echo "vcm_noise_uv = $&uv"
else
  echo "no noise figure, check for a fully-on switch"
end
.endc
.end
