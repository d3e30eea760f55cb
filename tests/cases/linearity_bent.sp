* linearity bench on a stand-in bent by 5 % of the square: 0.623 % from a least-squares fit of the nine charges
* expect nonlinearity_pct 0.623 0.02
.include standin_crrc.spice
.include ../../benches/linearity.sp
.param standin_bend=0.05
