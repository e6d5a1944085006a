bias_spread: line currents and levels of the bias block under mismatch, 30 fixed seeds at typical
* run from the project root with PDK=ihp-sg13g2 and the kit's .spiceinit copied there: ngspice -b tb/blocks/bias_spread.sp
* each line feeds a measuring copy of 16 units in one device, whose own draw is a quarter of a
* unit's, at the drain level of the filter's copies; the figures are each copy's unit current

.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include netlist/bias.spice
.temp 27
.param vdd=3.3
.option method=gear reltol=1e-4 rshunt=1e10

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias pd pdb 0 vdd 0 vdd vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0
+ bias

* tune string and the vcm pin's load as in bias_levels.sp
xstring_top vspan string_mid 0 rhigh w=0.5u l=50.9u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=50.9u b=0
vsum sum 0 1.9
xsum sum vcm 0 rhigh w=0.5u l=61.7u b=0

* measuring copies, 16 units each
vp_d p_d 0 1.5
xp_cas p_cas vbp vdd_load vdd_load sg13_hv_pmos w=64u l=2u ng=16 ad=18.56p as=18.56p pd=137.3u ps=137.3u
xp_c p_d vbpc p_cas vdd_load sg13_hv_pmos w=64u l=1u ng=16 ad=18.56p as=18.56p pd=137.3u ps=137.3u
vn_d n_d 0 1.5
xn_c n_d vbnc n_foot 0 sg13_hv_nmos w=16u l=1u ng=16 ad=4.64p as=4.64p pd=41.3u ps=41.3u
xn_s n_foot vbn 0 0 sg13_hv_nmos w=16u l=2u ng=16 ad=4.64p as=4.64p pd=41.3u ps=41.3u
vt_d t_d 0 2.0
xt t_d vbpt t_src vdd_load sg13_hv_pmos w=128u l=2u ng=16 ad=37.1p as=37.1p pd=265u ps=265u
xt_r t_src vdd_load 0 rppd w=16u l=570u b=0
vs_d s_d 0 0.65
xs s_d vbns s_src 0 sg13_hv_nmos w=32u l=2u ng=16 ad=9.28p as=9.28p pd=73.3u ps=73.3u
xs_r s_src 0 0 rppd w=16u l=475u b=0

* stand-in load of one side of gm_in, as in bias_levels.sp, mismatch-free: five half tail units
* less two sink units leave about 1 ua for m1, which the output copies mirror
xtail com vbpt tail_src vdd_load sg13_hv_pmos w=20u l=2u ng=5 ad=5.8p as=5.8p pd=41u ps=41u mm_ok=0
xtail_r1 tail_src vdd_load 0 rppd w=1u l=1140u b=0 mm_ok=0
xtail_r2 tail_src vdd_load 0 rppd w=1u l=1140u b=0 mm_ok=0
xtail_r3 tail_src vdd_load 0 rppd w=1u l=1140u b=0 mm_ok=0
xtail_r4 tail_src vdd_load 0 rppd w=1u l=1140u b=0 mm_ok=0
xtail_r5 tail_src vdd_load 0 rppd w=1u l=1140u b=0 mm_ok=0
xsink com vbns sink_src 0 sg13_hv_nmos w=4u l=2u ng=2 ad=1.16p as=1.16p pd=9.2u ps=9.2u mm_ok=0
xsink_r1 sink_src 0 0 rppd w=1u l=475u b=0 mm_ok=0
xsink_r2 sink_src 0 0 rppd w=1u l=475u b=0 mm_ok=0
vm1 com m1 0
xm1 m1 m1 0 0 sg13_hv_nmos w=7.2u l=3u ng=2 ad=2.09p as=2.09p pd=15.6u ps=15.6u mm_ok=0
xmt com vbase com 0 sg13_hv_nmos w=0.75u l=3u ng=1 ad=0.22p as=0.22p pd=2.1u ps=2.1u mm_ok=0

.control
set num_threads=1
* the per-sample figures are kept in the constants plot, which mc_source leaves in place
setplot const
let samples = 30
let gen = vector(30)
let vbp = vector(30)
let vbn = vector(30)
let vbpt = vector(30)
let vbns = vector(30)
let m1 = vector(30)
let idd = vector(30)
let cm = vector(30)
let spn = vector(30)
let seed = 1
dowhile seed <= samples
  setseed $&seed
  if seed > 1
    mc_source
  end
  op
  let k = seed - 1
  let const.gen[k] = 1e6*abs(@n.xbias.xgen_pa1.nsg13_hv_pmos[ids])
  let const.vbp[k] = 1e6*i(vp_d)/16
  let const.vbn[k] = -1e6*i(vn_d)/16
  let const.vbpt[k] = 1e6*i(vt_d)/16
  let const.vbns[k] = -1e6*i(vs_d)/16
  let const.m1[k] = 1e6*i(vm1)
  let const.idd[k] = -1e6*i(vdd)
  let const.cm[k] = v(vcm)
  let const.spn[k] = v(vspan) - v(vbase)
  let seed = seed + 1
end

* generator, unit copies and m1 of the stand-in load in uA, block current in uA, vcm and span in V; sigma over mean in percent
setplot const
print gen vbp vbn vbpt vbns m1 idd cm spn
foreach line gen vbp vbn vbpt vbns m1 idd cm spn
  let m = mean($line)
  let s = sqrt(mean(($line - m)^2)*samples/(samples - 1))
  let rel = 100*s/m
  let lo = vecmin($line)
  let hi = vecmax($line)
  echo "$line: mean $&m, $&lo to $&hi"
  echo "$line sigma_pct = $&rel"
end
.endc
.end
