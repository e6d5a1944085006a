.subckt out_buf n5p n5n vcm sump sumn out vbp vdd vss

* follower sources
* the inverting side carries three times the signal current, so the 60 units are split 17 to 43
* and the follower widths 1 to 3; then both followers see the same relative current swing and
* their second harmonics cancel in the difference
xsp fp vbp vdd vdd sg13_hv_pmos w=68u l=2u ng=17 ad=10.44p as=10.44p pd=77.22u ps=77.22u ; 17 units
xsn fn vbp vdd vdd sg13_hv_pmos w=172u l=2u ng=43 ad=25.52p as=25.52p pd=188.76u ps=188.76u ; 43 units

* followers, each in its own well
xfp vss n5p fp fp sg13_hv_pmos w=120u l=0.5u ng=12 ad=17.4p as=20.3p pd=123.48u ps=144.06u ; weak inversion for gm
xfn vss n5n fn fn sg13_hv_pmos w=360u l=0.5u ng=36 ad=52.2p as=55.1p pd=370.44u ps=391.02u ; three times xfp, same current density

* difference amplifier
xr1 fp sump vss rhigh w=1u l=67.5u b=0 ; 100 kohm, 1 um wide for lower flicker noise
xr2 sump vcm vss rhigh w=1u l=67.5u b=0 ; 100 kohm
xr3 fn sumn vss rhigh w=1u l=67.5u b=0 ; 100 kohm
xr4 sumn out vss rhigh w=1u l=67.5u b=0 ; 100 kohm

.ends out_buf
