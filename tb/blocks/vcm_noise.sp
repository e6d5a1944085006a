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
.option method=gear reltol=1e-4

* .noise needs an input source, only its output noise is used
vdd vdd 0 dc {vdd} ac 1
vpd pd_drive 0 0
vpdb pdb_drive 0 {vdd}
rpd pd_drive pd 10k
rpdb pdb_drive pdb 10k
xbias pd pdb vbp vbpc vbn vbnc vcm vbase vspan vdd 0 bias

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
