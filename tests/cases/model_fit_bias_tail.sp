* model fit of the bias on a stand-in with a slow share: 90 % of each current rises as one pole of 15 ns and
* 10 % as one of 60 ns, so the core's current comes within 1 % of its level 138.68 ns after ENABLE, which one
* pole does with 30.11 ns
* expect tau_bias 30.11e-9 0.3e-9
* expect ibcore 50e-6 0.01e-6
.include standin_bias_tail.spice
.include ../../model/fit_bias.sp
