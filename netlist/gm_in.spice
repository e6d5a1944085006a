.subckt gm_in inp inn dp dn vtune vbpt vbns vdd vss cd=0.2p lrd=524u nt=1

* degenerated tails, 5 uA a side
* five half units of the vbpt reference, each half the width at twice the resistance, each with
* its own resistor so the line's ratio holds exactly
xtaila sa vbpt pta vdd sg13_hv_pmos w=20u l=2u ng=5 ad=5.8p as=5.8p pd=41u ps=41u ; 0.3 v of degeneration keeps its noise near 4kT/R_s
xrta1 vdd pta vdd rppd w=1u l=1140u b=0
xrta2 vdd pta vdd rppd w=1u l=1140u b=0
xrta3 vdd pta vdd rppd w=1u l=1140u b=0
xrta4 vdd pta vdd rppd w=1u l=1140u b=0
xrta5 vdd pta vdd rppd w=1u l=1140u b=0
xtailb sb vbpt ptb vdd sg13_hv_pmos w=20u l=2u ng=5 ad=5.8p as=5.8p pd=41u ps=41u
xrtb1 vdd ptb vdd rppd w=1u l=1140u b=0
xrtb2 vdd ptb vdd rppd w=1u l=1140u b=0
xrtb3 vdd ptb vdd rppd w=1u l=1140u b=0
xrtb4 vdd ptb vdd rppd w=1u l=1140u b=0
xrtb5 vdd ptb vdd rppd w=1u l=1140u b=0

* degenerated input pair
xm3a dp inp sa sa sg13_hv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=41u ps=41u ; 1/gm3 near 16 kohm, a tenth of r_d'
xm3b dn inn sb sb sg13_hv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=41u ps=41u
xrd sa sb vss rppd w=0.5u l={lrd} b=0 ; at 524 um r_d is 272 kohm and r_d' = r_d/2 + 1/gm3 = 152 kohm

* phase lead across r_d
* its zero cancels the pole of r_eff with the gate load of the output copies, which by itself
* puts the step at the lowest tap of every span 10 % off its shape. cd follows the sum of the
* transconductor's output weights
* the lead is two nmos gates in series, so it tracks the copies' gate load over the corners. A
* mim lead falls by a tenth at fast_hot where that load rises, and left the lowest tap 8.6 % off
* its shape there. The channels meet at lead, which has no resistor: only the junctions of its
* diffusions tie it to the substrate at vss (in the benches also the shunts of 10 gohm and more;
* its leakage level was not simulated). They hold it near vss only in the operating point, where
* the gates sit about 1.5 v above their channel and stay strongly inverted. A supply ramp leaves
* it about 0.9 v up, about a threshold under the gates, and the step is then off its shape (the
* pending entry lead_after_power_up)
* the pair floats between the sources because gates tied to vss let the input common mode into
* the load, where the crossed feedback of every section turns it into a growing common-mode
* oscillation at fast_hot. A 2 mohm resistor from lead to vss was such a path too: after a span
* change or a release at fast_hot the node common modes oscillated at 200 khz in span 1
xcda lead sa lead vss sg13_hv_nmos w={sqrt(cd/1.8e-3)} l={sqrt(cd/1.8e-3)} ng=1 ad={0.29u*sqrt(cd/1.8e-3)} as={0.29u*sqrt(cd/1.8e-3)} pd={2*sqrt(cd/1.8e-3)+0.58u} ps={2*sqrt(cd/1.8e-3)+0.58u} ; 4.4 ff/um2, 2.4 cd each, a tenth above the lead of cd across r_d
xcdb lead sb lead vss sg13_hv_nmos w={sqrt(cd/1.8e-3)} l={sqrt(cd/1.8e-3)} ng=1 ad={0.29u*sqrt(cd/1.8e-3)} as={0.29u*sqrt(cd/1.8e-3)} pd={2*sqrt(cd/1.8e-3)+0.58u} ps={2*sqrt(cd/1.8e-3)+0.58u}

* differential active load
xm1a dp vcom vss vss sg13_hv_nmos w=7.2u l=3u ng=2 ad=2.09p as=2.09p pd=15.6u ps=15.6u ; 1 uA for the common-mode path, at the density of the m2 copies
xm1b dn vcom vss vss sg13_hv_nmos w=7.2u l=3u ng=2 ad=2.09p as=2.09p pd=15.6u ps=15.6u
xra dp vcom vss rppd w=0.5u l={1180u/nt} b=0 ; 600 kohm over nt, over 16 times the largest r_eff
xrb dn vcom vss rppd w=0.5u l={1180u/nt} b=0

* bleed sinks beside m1, 4 uA a side
* they take most of the pair current, so m1 and its noise shrink while m2 keeps its gm/i
xsinka dp vbns pna vss sg13_hv_nmos w=4u l=2u ng=2 ad=1.16p as=1.16p pd=9.2u ps=9.2u ; two units of the vbns reference
xrsa1 pna vss vss rppd w=1u l=475u b=0
xrsa2 pna vss vss rppd w=1u l=475u b=0
xsinkb dn vbns pnb vss sg13_hv_nmos w=4u l=2u ng=2 ad=1.16p as=1.16p pd=9.2u ps=9.2u
xrsb1 pnb vss vss rppd w=1u l=475u b=0
xrsb2 pnb vss vss rppd w=1u l=475u b=0

* triode tuning device
* nt fingers of the unit device and the load resistors divided by nt give exactly r_eff/nt at
* every tap and corner. A single finger 1.5 times as wide gave 1.37 to 1.54 times the unit's
* conductance over a sweep of its gate from 1.0 to 1.9 V at the three corners
xmt dp vtune dn vss sg13_hv_nmos w={0.75u*nt} l=3u ng={nt} ad={0.22p*nt} as={0.22p*nt} pd={2.1u*nt} ps={2.1u*nt} ; 0.75 um fingers, narrow and long, so the lowest tap has near 0.45 v of overdrive

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_dp dp vss 3.4f ; 40 um
cw_dn dn vss 3.4f ; 40 um
cw_sa sa vss 3.4f ; 40 um
cw_sb sb vss 3.4f ; 40 um
cw_vcom vcom vss 3.4f ; 40 um
cw_lead lead vss 1.7f ; 20 um
cw_pta pta vss 6.8f ; 80 um
cw_ptb ptb vss 6.8f ; 80 um
cw_pna pna vss 2.6f ; 30 um
cw_pnb pnb vss 2.6f ; 30 um
cw_inp inp vss 1.7f ; 20 um
cw_inn inn vss 1.7f ; 20 um
cw_vbpt vbpt vss 3.4f ; 40 um
cw_vbns vbns vss 2.6f ; 30 um
cw_vtune vtune vss 1.3f ; 15 um
.ends gm_in
