* the fitted channel model, under the subcircuit name that the sequencer bench drives
.subckt channel in out avdd avss enable reset mode gain
nchannel in out avdd avss enable reset mode gain arbpulse_fit
.ends channel
