.subckt touvra VDDA VSS INP INN OUT VTUNE
xt INP INN d0p d0n VTUNE vbp VDDA VSS gm_in
xo d0p d0n n1p n1n VDDA VSS gm_out k=2
xcm n1p n1n vcm VDDA VSS cm_reg
xc1a n1p n1n cap_cmim w=57.7u l=57.7u
.ends touvra
