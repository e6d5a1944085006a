.subckt out_buf n5p n5n vcm sump sumn out vbp vdd vss

* follower sources
* the inverting side carries three times the signal current, so the 40 units are split 11 to 29
* and the follower widths 1 to 3; then both followers see the same relative current swing and
* their second harmonics cancel in the difference
xsp fp vbp vdd vdd sg13_hv_pmos w=44u l=2u ng=11 ad=6.76p as=6.76p pd=49.97u ps=49.97u ; 11 units
xsn fn vbp vdd vdd sg13_hv_pmos w=116u l=2u ng=29 ad=17.21p as=17.21p pd=127.31u ps=127.31u ; 29 units, 11.6 ua peak at fast_hot leaves 17 ua

* followers, each in its own well
xfp vss n5p fp fp sg13_hv_pmos w=120u l=0.5u ng=12 ad=17.4p as=20.3p pd=123.48u ps=144.06u ; weak inversion for gm
xfn vss n5n fn fn sg13_hv_pmos w=360u l=0.5u ng=36 ad=52.2p as=55.1p pd=370.44u ps=391.02u ; three times xfp, same current density

* difference amplifier
xr1 fp sump vss rhigh w=1u l=67.5u b=0 ; 100 kohm, 1 um wide for lower flicker noise
xr2 sump vcm vss rhigh w=1u l=67.5u b=0 ; 100 kohm
xr3 fn sumn vss rhigh w=1u l=67.5u b=0 ; 100 kohm
xr4 sumn out vss rhigh w=1u l=67.5u b=0 ; 100 kohm

* wire loads
* estimates from the planned route, dropped once the block is drawn
* 0.085 fF/um, minimum-width metal1 over field with fringe, from the kit's Magic rules (metal2 0.073)
cw_n5p n5p vss 1.7f ; 20 um
cw_n5n n5n vss 2.6f ; 30 um
cw_fp fp vss 2.6f ; 30 um
cw_fn fn vss 3.4f ; 40 um
cw_sump sump vss 1.3f ; 15 um
cw_sumn sumn vss 1.3f ; 15 um
cw_vbp vbp vss 3.4f ; 40 um
cw_vcm vcm vss 0.85f ; 10 um
cw_out out vss 0.85f ; 10 um

.ends out_buf
