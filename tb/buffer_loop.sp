buffer_loop: phase margin of the opamp2 loop in the output difference amplifier

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/opamp2.spice
.include netlist/out_buf.spice
.include netlist/bias.spice

vdd vdd 0 {vdd}

* bias block, driven as the level shifter would drive it
vpd pd_drive 0 0
vpdb pdb_drive 0 {vdd}
rpd pd_drive pd 10k
rpdb pdb_drive pdb 10k
xbias pd pdb 0 pdb 0 pdb vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0 bias

* tune string and tune-line gates
xstring_top vspan string_mid 0 rhigh w=0.5u l=34.7u b=0
xstring_bottom string_mid vbase 0 rhigh w=0.5u l=34.7u b=0
ctune_top vspan 0 3p
ctune_bottom vbase 0 3p

* vcm pin
cpin vcm 0 10p

* node pair n5 at vcm, moved to both output extremes below
vn5p n5p vcm 0
vn5n n5n vcm 0

xbuf n5p n5n vcm sump sumn out vbp vdd 0 out_buf
xamp sump inx out vbp vbpc pd vdd 0 opamp2

* loop broken at the inverting input by a tian probe
vprobe sumn inx dc 0 ac 1
iprobe 0 inx dc 0 ac 0

* adc input
cadc out 0 2p

.control
set num_threads=1
save v(inx) i(vprobe)
let worst = 1000
let failed = 0

foreach swing -0.5 0 0.5
  let half = $swing/2
  alter vn5p dc = $&half
  let half = -$swing/2
  alter vn5n dc = $&half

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
