Touvra transconductor headroom with its own bias and tune string
* from the project root, with the kit's .spiceinit there and PDK=ihp-sg13g2: ngspice -b tb/review/headroom.sp (corner from the .lib, .temp and .param lines)
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vdd_core=1.2
.include netlist/gm_in.spice
.include netlist/gm_out.spice
.include netlist/bias.spice
.include netlist/tune_dac.spice
.option method=gear reltol=1e-4
.csparam vsup={vdd}

vdda vdda 0 {vdd}

* code lines at vdd level
vpdl pdl 0 0
vpdlb pdlb 0 {vdd}
vh0 h0 0 0
vh1 h1 0 0
vh2 h2 0 0
vh3 h3 0 0
vh4 h4 0 0
bh0b h0b 0 v={vdd}-v(h0)
bh1b h1b 0 v={vdd}-v(h1)
bh2b h2b 0 v={vdd}-v(h2)
bh3b h3b 0 v={vdd}-v(h3)
bh4b h4b 0 v={vdd}-v(h4)
xb pdl pdlb lbp lbpc lbn lbnc lcm lbase lspan vdda 0 bias
clcm lcm 0 10p
xd h0 h0b h1 h1b h2 h2b h3 h3b h4 h4b pdl pdlb lbase lspan ltune ltune2 vdda 0 tune_dac

* input: common mode plus half the differential on each side
vgcm gcm 0 0.9
vgd gd 0 0
bgp gp 0 v=v(gcm) + v(gd)/2
bgn gn 0 v=v(gcm) - v(gd)/2
xt gp gn dp dn ltune ltune2 lbp lbpc vdda 0 gm_in
xo dp dn op on lbpc lbnc vdda 0 gm_out k=1
vop op 0 0.9
von on 0 0.9

.control
set num_threads=1

foreach code 0 1
  let b0 = ($code - 2*floor($code/2))
  let b1 = (floor($code/2) - 2*floor($code/4))
  let b2 = (floor($code/4) - 2*floor($code/8))
  let b3 = (floor($code/8) - 2*floor($code/16))
  let b4 = floor($code/16)
  let h0v = b0*vsup
  let h1v = b1*vsup
  let h2v = b2*vsup
  let h3v = b3*vsup
  let h4v = b4*vsup
  alter vh0 dc = $&h0v
  alter vh1 dc = $&h1v
  alter vh2 dc = $&h2v
  alter vh3 dc = $&h3v
  alter vh4 dc = $&h4v
  alter vgcm dc = 0.9
  alter vgd dc = 0
  op
  echo "== code $code, inputs at 0.9 V"

  * balanced levels
  let x = v(ltune) - v(lbase)
  echo "gm_vtune_above_vbase = $&x"
  let x = v(xt.vcom)
  echo "gm_vcom = $&x"
  let x = @n.xt.xmt.nsg13_hv_nmos[vth]
  echo "gm_mt_vth = $&x"
  let x = v(ltune) - v(xt.vcom) - @n.xt.xmt.nsg13_hv_nmos[vth]
  echo "gm_mt_overdrive = $&x"
  let x = v(xt.sa)
  echo "gm_source_balanced = $&x"
  let x = v(xo.xa) + @n.xo.xc2a.nsg13_hv_nmos[vdss]
  echo "gm_node_low_limit = $&x"
  let x = v(xo.ra) - abs(@n.xo.xpoc.nsg13_hv_pmos[vdss])
  echo "gm_node_high_limit = $&x"

  if $code eq 0
    * gate peak 1.2 V against a trough of 0.6 V, then both gates at 1.2 V
    foreach point 1 2
      if $point eq 1
        set case = "diff"
        alter vgcm dc = 0.9
        alter vgd dc = 0.6
      else
        set case = "cm"
        alter vgcm dc = 1.2
        alter vgd dc = 0
      end
      op
      echo "== code $code, gate peak 1.2 V ($case)"
      let x = v(xt.sa)
      echo "gm_source_$case = $&x"
      let room = vsup - v(xt.sa)
      echo "gm_tail_room_$case = $&room"
      let st = abs(@n.xt.xtaila.nsg13_hv_pmos[vdss])
      let sc = abs(@n.xt.xcasa.nsg13_hv_pmos[vdss])
      let x = room - st - sc
      echo "gm_tail_vdsat_$case = $&st"
      echo "gm_cascode_vdsat_$case = $&sc"
      echo "gm_room_left_$case = $&x"
      let x = @n.xt.xtaila.nsg13_hv_pmos[vsat]
      echo "gm_tail_vds_minus_vdsat_$case = $&x"
      let x = @n.xt.xcasa.nsg13_hv_pmos[vsat]
      echo "gm_cascode_vds_minus_vdsat_$case = $&x"
      let x = @n.xt.xm3a.nsg13_hv_pmos[vsat]
      echo "gm_pair_vds_minus_vdsat_$case = $&x"
      let x = v(xt.vcom)
      echo "gm_vcom_$case = $&x"
      if $point eq 1
        let lim = 0.6 + abs(@n.xt.xm3b.nsg13_hv_pmos[vth])
        echo "gm_drain_limit_trough = $&lim"
        let x = v(dn)
        echo "gm_drain_trough_side = $&x"
        let x = lim - v(dn)
        echo "gm_drain_margin_trough = $&x"
        let x = @n.xt.xm3b.nsg13_hv_pmos[vsat]
        echo "gm_trough_pair_vds_minus_vdsat = $&x"
        let x = v(dp) - v(dn)
        echo "gm_load_diff = $&x"
      end
    end

    * source and drains against the differential input
    alter vgcm dc = 0.9
    dc vgd -0.6 0.6 0.2
    let src = v(xt.sa)
    let room = vsup - v(xt.sa)
    let drn = v(dn)
    let ld = v(dp) - v(dn)
    let iout = (i(vop) - i(von))/2
    print v(gd) src room drn ld iout
    destroy all
  end
end
.endc
.end
