* buffer alone for the model fit, SOUT driven at the shaper's baseline, on the sampling capacitor
* The deck is included after the corner's header, the cells, bias.param and shaper.param. It writes
* buffer.model in the working folder.

vsupply avdd 0 {vdd}
ibias avdd ibias {bias_ibbuffer}
vsout sout 0 pulse({shaper_sout_level} {shaper_sout_level+30m} 20n 1n 1n 1 2)
xsample out 0 cap_cmim w=36.46u l=36.46u
iload 0 out 0

* the shaper's swing, carried into the control block
vsout_top sout_top 0 {shaper_sout_top}
vsout_soft sout_soft 0 {shaper_sout_soft}

* asleep
ven en 0 0
ven_b en_b 0 {vdd}

xbuffer sout out out avdd 0 ibias en en_b buffer

.control
op
let supply = v(avdd)
set supply = $&supply
let sout_level = v(sout)
set sout_level = $&sout_level
let sout_above = v(sout) + 20m
set sout_above = $&sout_above
alter ven dc = $supply
alter ven_b dc = 0
op
let out_level = v(out)
set out_level = $&out_level
let out_drop = v(avdd) - v(out)
set out_drop = $&out_drop

* gain and output resistance
alter vsout dc = $sout_above
op
let buffer_gain = (v(out) - $out_level)/20m
set buffer_gain = $&buffer_gain
alter vsout dc = $sout_level
alter iload dc = 10u
op
let out_up = v(out)
set out_up = $&out_up
alter iload dc = -10u
op
let rout = ($out_up - v(out))/20u
set rout = $&rout
alter iload dc = 0

* upper swing of OUT, where the shaper's output reaches its own limit
let out_headroom = $supply - ($out_level + $buffer_gain*(v(sout_top) - $sout_level))
let out_soft = $buffer_gain*v(sout_soft)
set out_headroom = $&out_headroom
set out_soft = $&out_soft

* step of 30 mV at SOUT: the delay as one pole, from the first moment of the response (the area that it
* lacks against the step, over the step)
tran 0.05n 100n 0 0.2n
meas tran out_base avg v(out) from=5n to=20n
meas tran out_final find v(out) at=95n
meas tran out_area integ v(out) from=20n to=95n
let tau_buffer = ((out_final - out_base)*74.5n - (out_area - out_base*75n))/(out_final - out_base)

* the fitted values, for the log
echo "out_drop = $out_drop"
echo "buffer_gain = $buffer_gain"
echo "rout = $rout"
echo "out_headroom = $out_headroom"
echo "out_soft = $out_soft"
print tau_buffer

if $buffer_gain <= 0 or $rout <= 0 or $out_soft <= 0 or tau_buffer <= 0
  echo "error: a buffer figure of the fit is out of range"
else
  echo "+ buffer_gain=$buffer_gain tau_buffer=$&tau_buffer out_drop=$out_drop out_headroom=$out_headroom out_soft=$out_soft rout=$rout" > buffer.model
end
.endc
