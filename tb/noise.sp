Touvra output noise at every tune code, 1 kHz to 1 MHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/gm_in.spice
.include netlist/gm_out.spice
.include netlist/cm_reg.spice
.include netlist/bias.spice
.include netlist/level_shift.spice
.include netlist/tune_dac.spice
.include netlist/opamp2.spice
.include netlist/out_buf.spice
.include netlist/section1.spice
.include netlist/biquad_b.spice
.include netlist/biquad_a.spice
.include netlist/filter.spice
.include netlist/touvra.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_core}

.csparam vcore={vdd_core}

* quiet inputs at 0.9 V through 1 kohm and 2 pF of pin capacitance
vip inps 0 dc 0.9 ac 1
vin inns 0 0.9
rip inps inp 1k
rin inns inn 1k
cip inp 0 2p
cin inn 0 2p

* pd low, code set below
vpd pds 0 0
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
rpd pds pd 1k
rt0 t0s tune0 1k
rt1 t1s tune1 1k
rt2 t2s tune2 1k
rt3 t3s tune3 1k
rt4 t4s tune4 1k

xdut vdda vddd 0 inp inn out vcm pd tune0 tune1 tune2 tune3 tune4 touvra
cadc out 0 2p
cvcm vcm 0 10p

.control
set num_threads=1
let worst = 0
let worstcode = -1
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let level = $b4*const.vcore
          alter vt4 dc = $&level
          let level = $b3*const.vcore
          alter vt3 dc = $&level
          let level = $b2*const.vcore
          alter vt2 dc = $&level
          let level = $b1*const.vcore
          alter vt1 dc = $&level
          let level = $b0*const.vcore
          alter vt0 dc = $&level
          noise v(out) vip dec 20 1k 1meg
          let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
          let vn = onoise_total*1e6
          echo "code $&code: $&vn uV rms"
          if vn > const.worst
            let const.worst = vn
            let const.worstcode = code
          end
        end
      end
    end
  end
end
setplot const
echo "worst code $&worstcode"
echo "vn_rms_uv = $&worst"
.endc
.end
