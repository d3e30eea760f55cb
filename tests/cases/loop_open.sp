* loop bench on a stand-in whose preamplifier loop never reaches unity gain
* expect-fail
.include standin_crrc.spice
.include ../../benches/loop.sp
.param standin_loop=1e-4
