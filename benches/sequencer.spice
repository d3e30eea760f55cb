* bench clock of 40 MHz, reset and wake request through a real source impedance
* Each bench drives clock_source with bursts of the same 40 MHz grid that cover every wake up to READY and
* a few clocks after each sleep request. The sequencer holds its outputs between bursts, and the clock's
* edges would otherwise set most of the time steps of the run.
* The clock has no capacitance: 50 fF behind 50 Ohm forced time steps of a few ps at every edge.
rclock clock_source clock 50
vrst_n rst_n_source 0 pwl(0 0 40n 0 41n {dvdd})
rrst_n rst_n_source rst_n 50
crst_n rst_n 0 50f
rwake wake_source wake 50
cwake wake 0 50f

* wake sequencer in Icarus
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
asense [clock rst_n wake] [clock_logic rst_n_logic wake_logic] logic_in
asequencer [clock_logic rst_n_logic wake_logic] [enable_logic precharge_logic reset_logic hold_logic ready_logic] sequencer
aoutputs [enable_logic precharge_logic reset_logic hold_logic ready_logic] [enable_in precharge_in reset_in hold_in ready] logic_out
rready ready 0 1meg
