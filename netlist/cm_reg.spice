.subckt cm_reg p n vcm vbn pdb vdd vss drive=1

* local pmos reference
xref rg vbn vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u ; one nmos unit, 1 uA
xdio rg rg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; long, matches the node sources

* sense pairs, tails of 1 uA
* each device has 100 kohm in its source. Undegenerated, N5's swing of 0.25 V a side switched each
* pair fully at the peaks, and under mismatch the loop then let N5's common mode swing by 49 mV at
* the tone (sample 4 at slow_cold, 1.1 % of second harmonic on N5); 100 kohm gave 32 mV and 0.75 %
* there, 400 kohm cut the loop gain too far (58 mV; ideal resistors on the same draws)
xtl1 s1 rg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xtl2 s2 rg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xsa x p sa vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; near weak inversion, so the mirror offsets below refer to a few mV
xra y vcm ra vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xsb x n sb vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xrb y vcm rb vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xrsa s1 sa vdd rhigh w=0.5u l=30.9u b=0 ; 100 kohm
xrra s1 ra vdd rhigh w=0.5u l=30.9u b=0
xrsb s2 sb vdd rhigh w=0.5u l=30.9u b=0
xrrb s2 rb vdd rhigh w=0.5u l=30.9u b=0

* proportional path, sinks into the nodes
* drive scales the sinks' share of the sense current and the node sources together. At 2 the
* loop holds a node pair's common mode at the tone twice as firmly, which the pair's mismatch
* otherwise turns into second harmonic, and the node needs twice the capacitance to ground
xdy y y vss vss sg13_hv_nmos w={2u/drive} l=8u ng=1 ad={0.58p/drive} as={0.58p/drive} pd={4u/drive+0.6u} ps={4u/drive+0.6u} ; 1 uA at balance, sinks carry drive times it
xkp pm y vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; drive times 1 uA at balance
xkp2 p y pm vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; stacked for output resistance
xkn nm y vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u
xkn2 n y nm vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u

* integral path
* z integrates the difference between the sense current at x and a copy of the tail unit, so at
* dc the sense pairs balance and the node current mismatch leaves no common-mode error. The
* degenerated sources keep the integrator's gain a fifth of the proportional loop's crossover
xdx x x vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u ; 1 uA at balance
xzx z x vss vss sg13_hv_nmos w=2u l=8u ng=1 ad=0.58p as=0.58p pd=4.6u ps=4.6u
xzr z rg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.16p as=1.16p pd=8.6u ps=8.6u ; tail unit
xcz z vdd cap_cmim w=36.5u l=36.5u ; 2 pf
xzoff z pdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; holds the sources off in power-down

* node sources, drive times 1 uA at balance
xrsp vdd qp vdd rhigh w=0.5u l={154.3u/drive} b=0 ; 500 kohm over drive, 0.5 V
xsp qp z p vdd sg13_hv_pmos w={4u*drive} l=4u ng=1 ad={1.16p*drive} as={1.16p*drive} pd={8u*drive+0.6u} ps={8u*drive+0.6u}
xrsn vdd qn vdd rhigh w=0.5u l={154.3u/drive} b=0
xsn qn z n vdd sg13_hv_pmos w={4u*drive} l=4u ng=1 ad={1.16p*drive} as={1.16p*drive} pd={8u*drive+0.6u} ps={8u*drive+0.6u}

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_p p vss 1.7f ; 20 um
cw_n n vss 1.7f ; 20 um
cw_rg rg vss 3.4f ; 40 um
cw_y y vss 3f ; 35 um
cw_x x vss 2.6f ; 30 um
cw_z z vss 3.4f ; 40 um
cw_s1 s1 vss 0.85f ; 10 um
cw_s2 s2 vss 0.85f ; 10 um
cw_sa sa vss 0.85f ; 10 um
cw_ra ra vss 0.85f ; 10 um
cw_sb sb vss 0.85f ; 10 um
cw_rb rb vss 0.85f ; 10 um
cw_vcm vcm vss 0.85f ; 10 um
cw_pdb pdb vss 1.7f ; 20 um
.ends cm_reg
