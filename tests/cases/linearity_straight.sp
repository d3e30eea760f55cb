* linearity bench on the straight CR-RC stand-in
* expect nonlinearity_pct 0 0.01
.include standin_crrc.spice
.include ../../benches/linearity.sp
