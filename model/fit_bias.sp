* bias alone for the model fit, woken from sleep
* The deck is included after the corner's header and the cells. It writes bias.model and bias.param in the
* working folder.

vsupply avdd 0 {vdd}
vlogic dvdd 0 {dvdd}
ven en 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
ven_b en_b 0 pulse({vdd} 0 100n 1n 1n 10u 20u)

* reset closed throughout, as in a wake-up, so the filters stay bypassed
vrst rst 0 {vdd}
vrst_b rst_b 0 0

* the blocks' reference diodes sit near 1 V, where the cascoded outputs barely move
vcore ibcore 0 1
vshaper ibshaper 0 1
vbuffer ibbuffer 0 1
cvref vref 0 60f

xbias en en_b rst rst_b vref ibcore ibshaper ibbuffer avdd 0 bias

.control
tran 0.5n 1.5u 0 0.5n
meas tran logic find v(dvdd) at=1.4u
meas tran ibcore find i(vcore) at=1.4u
meas tran ibshaper find i(vshaper) at=1.4u
meas tran ibbuffer find i(vbuffer) at=1.4u
meas tran vref find v(vref) at=1.4u
* The wake time constant of the model puts the core's current within 1 % of its settled value when the
* block's does. Taken at 1 - 1/e, it left the model's pad 0.6 mV short of its level when RESET opened,
* because the block's current approaches its level faster than one pole would.
let core_error = abs(i(vcore)/ibcore - 1)
let core_inside = 0
meas tran core_inside when core_error=0.01 cross=last
let tau_bias = (core_inside - 100.5n)/ln(100)
print tau_bias
if tau_bias <= 0 or ibcore <= 0 or ibshaper <= 0 or ibbuffer <= 0
  echo "error: a bias figure of the fit is out of range"
else
  echo "+ vlogic=$&logic tau_bias=$&tau_bias" > bias.model
  echo ".param bias_ibcore=$&ibcore bias_ibshaper=$&ibshaper bias_ibbuffer=$&ibbuffer bias_vref=$&vref" > bias.param
end
.endc
