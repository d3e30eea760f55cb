* the behavioural stand-in in the channel model's port order, for measurement tests only
.include standin_crrc.spice
.param standin_devices=0
.subckt channel in out avdd avss enable reset mode gain
vlogic dvdd 0 {dvdd}
xstandin in out avdd avss dvdd enable 0 reset reset mode gain arbpulse
.ends channel
