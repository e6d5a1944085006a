Touvra transconductor gm against tune code
* from the project root, with the kit's .spiceinit there and PDK=ihp-sg13g2: ngspice -b tb/review/gm_tune.sp (corner from the .lib, .temp and .param lines)
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include netlist/gm_in.spice
.include netlist/gm_out.spice
.include netlist/bias.spice
.include netlist/tune_dac.spice
.option method=gear reltol=1e-4
* the 10 gohm shunts of the sign-off runs, without which the bias block finds no operating point
.option rshunt=1e10
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* code lines at vdd level, complements from behavioural sources
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt0b t0b 0 v={vdd}-v(t0)
bt1b t1b 0 v={vdd}-v(t1)
bt2b t2b 0 v={vdd}-v(t2)
bt3b t3b 0 v={vdd}-v(t3)
bt4b t4b 0 v={vdd}-v(t4)

xbias pd pdb t3 t3b t4 t4b vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0 bias
cvcm vcm 0 10p
xdac t0 t0b t1 t1b t2 t2b pd pdb vbase vspan vtune vdd 0 tune_dac

* input at 0.9 V common mode, outputs held at 0.9 V
vcmin cmin 0 0.9
vip inp cmin dc 0 ac 0.5
vin cmin inn dc 0 ac 0.5
xt inp inn dp dn vtune vbpt vbns vdd 0 gm_in
xo dp dn op on vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=10
vop op 0 0.9
von on 0 0.9

* lone copies of the load and degeneration resistors
vr1 r1 0 1
xrload r1 0 0 rppd w=0.5u l=1180u b=0
vr2 r2 0 0.1
xrdeg r2 0 0 rppd w=0.5u l=524u b=0

.control
set num_threads=1

* resistors at their own bias
op
let rload = 1/(-i(vr1))
let rdeg = 0.1/(-i(vr2))
let rlk = rload/1e3
let rdk = rdeg/1e3
echo "r_load_kohm = $&rlk"
echo "r_deg_kohm = $&rdk"
set rl = "$&rload"
set rd = "$&rdeg"
set lastg = 0

* gm = g_m2 r_eff / r_d', r_eff = 1/(1/r + g_t), r_d' = r_d/2 + 1/gm3
* g_t is twice the gds of the triode device, because it sits across both drains; ov is its
* overdrive against the model's threshold, step is the peak-time ratio to the code below
echo "code vtune_v vbase_v vspan_v ov_v gt_us reff_kohm gm2_us gm3_us rdp_kohm gm_formula_us gm_sim_us sim_over_formula step"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = ($code - 2*floor($code/2))*vsup
  let b1 = (floor($code/2) - 2*floor($code/4))*vsup
  let b2 = (floor($code/4) - 2*floor($code/8))*vsup
  let b3 = (floor($code/8) - 2*floor($code/16))*vsup
  let b4 = floor($code/16)*vsup
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4

  op
  let vt = v(vtune)
  let vb = v(vbase)
  let vs = v(vspan)
  let ov = v(vtune) - v(xt.vcom) - @n.xt.xmt.nsg13_hv_nmos[vth]
  let gtri = 2*@n.xt.xmt.nsg13_hv_nmos[gds]
  let gm2 = @n.xo.xon.xn2a.nsg13_hv_nmos[gm] + @n.xo.xs1.xn2a.nsg13_hv_nmos[gm] + @n.xo.xs2.xn2a.nsg13_hv_nmos[gm] + @n.xo.xs3.xn2a.nsg13_hv_nmos[gm]
  let gm3 = @n.xt.xm3a.nsg13_hv_pmos[gm]
  let reff = 1/(1/$rl + gtri)
  let rdp = $rd/2 + 1/gm3
  let gmf = gm2*reff/rdp
  set vtv = "$&vt"
  set vbv = "$&vb"
  set vsv = "$&vs"
  set ovv = "$&ov"
  set gtv = "$&gtri"
  set reffv = "$&reff"
  set gm2v = "$&gm2"
  set gm3v = "$&gm3"
  set rdpv = "$&rdp"
  set gmfv = "$&gmf"

  * small-signal gm, 1 V differential at 10 Hz
  ac lin 1 10 10
  let gms = real(i(vop) - i(von))/2
  let ratio = gms/$gmfv
  let c1 = $gtv*1e6
  let c2 = $reffv/1e3
  let c3 = $gm2v*1e6
  let c4 = $gm3v*1e6
  let c5 = $rdpv/1e3
  let c6 = $gmfv*1e6
  let c7 = gms*1e6
  set gmsv = "$&c7"
  let step = 0
  if $lastg > 0
    let step = $lastg/$gmsv
  end
  set lastg = "$gmsv"
  echo "$code $vtv $vbv $vsv $ovv $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $gmsv $&ratio $&step"
  destroy all
end
.endc
.end
