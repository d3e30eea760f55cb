* model fit of the bias on its stand-in: 50, 20 and 20 uA rising as one pole of 15 ns after ENABLE at 100 ns
* expect ibcore 50e-6 0.01e-6
* expect ibshaper 20e-6 0.01e-6
* expect ibbuffer 20e-6 0.01e-6
* expect tau_bias 15e-9 0.3e-9
* expect logic 1.2 0.0001
* expect vref 1.5 0.0001
.include standin_bias.spice
.include ../../model/fit_bias.sp
