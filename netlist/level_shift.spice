.subckt level_shift in out outb vdd_core vdd vss

* core-side inverter
xninv inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives one gate
xpinv inb in vdd_core vdd_core sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; twice the nmos for the weaker pmos at 1.08 v

* pull-downs
xndown outb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 14 times the keeper current at 1.08 v, ss, -40 c
xndownb out inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as xndown

* keepers
xpkeep outb out vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long channel holds it to about 5 ua at 3.6 v, ss, -40 c
xpkeepb out outb vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; as xpkeep

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_in in vss 0.68f ; 8 um
cw_inb inb vss 0.51f ; 6 um
cw_out out vss 0.85f ; 10 um
cw_outb outb vss 0.85f ; 10 um

.ends level_shift
