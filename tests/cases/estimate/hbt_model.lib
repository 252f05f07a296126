* HBT model in the kit's layout, one parameter
.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
.ends npn13G2
