buffer_loop: phase margin of the opamp2 loop in the output difference amplifier

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/opamp2.spice
.include netlist/out_buf.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* stand-in bias until the bias block is in: diode-connected unit devices at 1 ua
ibp vbp 0 1u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
ibn vdd vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vcm vcm 0 0.9

* node pair n5 at its common mode, moved to both output extremes below
vn5p n5p 0 0.9
vn5n n5n 0 0.9

xbuf n5p n5n vcm sump sumn out vbp vdd 0 out_buf
xamp sump inx out vbn pd vdd 0 opamp2

* loop broken at the inverting input by a tian probe
vprobe sumn inx dc 0 ac 1
iprobe 0 inx dc 0 ac 0

* adc input
cadc out 0 2p

.control
set num_threads=1
save v(inx) i(vprobe) v(out)
let worst = 1000
let failed = 0

foreach swing -0.5 0 0.5
  let vp = 0.9 + $swing/2
  let vn = 0.9 - $swing/2
  alter vn5p dc = $&vp
  alter vn5n dc = $&vn

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 1g

  let v1 = {$voltage_run}.v(inx)
  let i1 = {$voltage_run}.i(vprobe)
  let v2 = v(inx)
  let i2 = i(vprobe)
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  let fc = -1
  meas ac fc when loop_db=0 fall=1
  if fc < 0
    let failed = 1
  else
    meas ac phase_c find loop_deg at=fc
    let pm = 180 + phase_c
    let dc_gain = loop_db[0]
    echo "swing $swing V: crossover $&fc Hz, phase margin $&pm deg, loop gain $&dc_gain dB at 10 Hz"
    if pm < worst
      let worst = pm
    end
  end
end

if failed > 0
  echo "buffer_loop: no loop gain crossover found"
  quit 1
end
echo "pm_deg = $&worst"
.endc

.end
