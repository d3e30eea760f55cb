* transfer bench on the stand-in bent by 5 % of the square: the linearity bench's 0.623 %, and the data written
* expect nonlinearity_pct 0.623 0.02
.include standin_crrc.spice
.include ../../benches/transfer.sp
.param standin_bend=0.05
