Touvra common-mode loops of the five integrator node pairs, broken at each cm_reg's ports
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/gm_in.spice
.include netlist/gm_out.spice
.include netlist/cm_reg.spice
.include netlist/bias.spice
.include netlist/tune_dac.spice
.include netlist/opamp2.spice
.include netlist/out_buf.spice
.option method=gear reltol=1e-4
* stronger shunts than elsewhere: the operating point of the split node pairs needs them at
* slow_cold, and 1 Gohm is far above every node's impedance near the loops' crossover. At dc they
* load the V_CM filter's held node (rhigh, some 170 Mohm at slow_cold), so this deck's V_CM sits
* at 0.805 V at slow_cold against about 0.91 V in the macro; with 10 Gohm shunts ngspice finds no
* operating point here even from the starts
.option rshunt=1e9
.param inj=1

* supply, references and tune lines at code 16
vdda vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vhi hi 0 {vdd}
xbias pd pdb 0 hi hi 0 vbp vbpc vbn vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vbpt vbns vcm vbase vspan vdd 0 bias
xdac 0 hi 0 hi 0 hi pd pdb vbase vspan vtune vdd 0 tune_dac
cvcm vcm 0 10p

* start of the operating-point search: the macro's starts under this deck's names (make starts),
* at code 16. Without them ngspice's gmin and source stepping fail at slow_cold since the bias
* block's second V_CM timer came in, and the transient fallback gives no usable point
.param c0=0 c1=0 c2=0 c3=0 c4=1
.include tb/cm_loop_starts.inc

* load drivers for the output pairs, inputs quiet at 0.9 V
vq q 0 0.9
xdrv q q dp dn vtune vbpt vbns vdd 0 gm_in

* every node pair carries its capacitors, writers and readers as in the sections. Its cm_reg holds
* the dc level through a large inductor, which opens the loop at ac. The loop gain is the impedance
* of the rest of the node pair over the cm_reg's own port impedance, both found by common-mode
* current injection. This is exact for stability because the node pair alone has no right-half-plane zero.
.subckt env_caps p n vss wf=57.7u wg=18.3u
xca p n cap_cmim w={wf} l={wf}
xcb n p cap_cmim w={wf} l={wf}
xgp p vss cap_cmim w={wg} l={wg}
xgn n vss cap_cmim w={wg} l={wg}
.ends env_caps

* n1: t0 and t1 damping write, t1 reads
xk1 n1p n1n 0 env_caps
xw10 dp dn n1p n1n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=7.04
xw11 dp dn n1n n1p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=8.74
xr1 n1p n1n r1p r1n vtune vbpt vbns vdd 0 gm_in cd=0.304p lrd=465u
l1p n1p c1p 1e9
l1n n1n c1n 1e9
ii1p 0 n1p dc 0 ac {inj}
ii1n 0 n1n dc 0 ac {inj}
ir1p 0 c1p dc 0 ac {1-inj}
ir1n 0 c1n dc 0 ac {1-inj}
xcm1 c1p c1n vcm vbn pdb vdd 0 cm_reg

* n2: t1, t2 damping and t3 write, t2 reads
xk2 n2p n2n 0 env_caps wf=56.54u wg=29.4u
xw21 dp dn n2p n2n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=18.35
xw22 dp dn n2n n2p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=17.75
xw23 dp dn n2n n2p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=11.21
xr2 n2p n2n r2p r2n vtune vbpt vbns vdd 0 gm_in
l2p n2p c2p 1e9
l2n n2n c2n 1e9
ii2p 0 n2p dc 0 ac {inj}
ii2n 0 n2n dc 0 ac {inj}
ir2p 0 c2p dc 0 ac {1-inj}
ir2n 0 c2n dc 0 ac {1-inj}
xcm2 c2p c2n vcm vbn pdb vdd 0 cm_reg drive=2

* n3: t2 writes, t3 reads
xk3 n3p n3n 0 env_caps
xw32 dp dn n3p n3n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=5.05
xr3 n3p n3n r3p r3n vtune vbpt vbns vdd 0 gm_in cd=0.277p lrd=260u
l3p n3p c3p 1e9
l3n n3n c3n 1e9
ii3p 0 n3p dc 0 ac {inj}
ii3n 0 n3n dc 0 ac {inj}
ir3p 0 c3p dc 0 ac {1-inj}
ir3n 0 c3n dc 0 ac {1-inj}
xcm3 c3p c3n vcm vbn pdb vdd 0 cm_reg

* n4: t2 and t5 write, t4 reads
xk4 n4p n4n 0 env_caps wf=56.54u wg=29.4u
xw42 dp dn n4p n4n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=9.84
xw45 dp dn n4n n4p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=8.85
xr4 n4p n4n r4p r4n vtune vbpt vbns vdd 0 gm_in cd=0.198p lrd=378u nt=2
l4p n4p c4p 1e9
l4n n4n c4n 1e9
ii4p 0 n4p dc 0 ac {inj}
ii4n 0 n4n dc 0 ac {inj}
ir4p 0 c4p dc 0 ac {1-inj}
ir4n 0 c4n dc 0 ac {1-inj}
xcm4 c4p c4n vcm vbn pdb vdd 0 cm_reg drive=2

* n5: t1, t2, t3, t4 and t5 damping write, t5 and the output stage read
xk5 n5p n5n 0 env_caps wf=56.54u wg=29.4u
xw51 dp dn n5p n5n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=19.03
xw52 dp dn n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=23.45
xw53 dp dn n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=11.63
xw54 dp dn n5p n5n vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=37.05
xw55 dp dn n5n n5p vbpc vbnc vbpc1 vbpc2 vbpc3 vbnc1 vbnc2 vbnc3 vdd 0 gm_out k=18.84
xr5 n5p n5n r5p r5n vtune vbpt vbns vdd 0 gm_in cd=0.177p lrd=378u nt=2
xbuf n5p n5n vcm sump sumn out vbp vdd 0 out_buf
xamp sump sumn out vbp vbpc pd vdd 0 opamp2
cadc out 0 2p
l5p n5p c5p 1e9
l5n n5n c5n 1e9
ii5p 0 n5p dc 0 ac {inj}
ii5n 0 n5n dc 0 ac {inj}
ir5p 0 c5p dc 0 ac {1-inj}
ir5n 0 c5n dc 0 ac {1-inj}
xcm5 c5p c5n vcm vbn pdb vdd 0 cm_reg drive=2

.control
set num_threads=1
ac dec 20 1k 1g
foreach j 1 2 3 4 5
  let z_$j = v(n{$j}p)
end
alterparam inj=0
reset
ac dec 20 1k 1g
let worst = 180
foreach j 1 2 3 4 5
  let loop = ac1.z_$j/v(c{$j}p)
  let loopmag = mag(loop)
  let loopph = cph(loop)*180/pi
  meas ac fu_$j when loopmag=1 fall=1
  meas ac ph_$j find loopph at=fu_$j
  let pm = 180 + ph_$j
  let f = fu_$j
  echo "node pair n$j: unity loop gain at $&f Hz, phase margin $&pm deg"
  if pm < worst
    let worst = pm
  end
end
echo "pm_deg = $&worst"
.endc
.end
