* block power bench on stand-ins, in the bench's order of physics low, physics high, test low, test high.
* AVDD reaches the pin through 0.1 Ohm, so it is 3.3 V less 0.1 Ohm times 6.82, 6.92, 6.62 and 6.72 mA, with six
* level shifters; DVDD is 1.2 V.
* expect core_ma 4.9 0.0005
* expect core_ma 4.9 0.0005
* expect core_ma 4.7 0.0005
* expect core_ma 4.7 0.0005
* expect shaper_ma 0.8 0.0005
* expect shaper_ma 0.9 0.0005
* expect shaper_ma 0.8 0.0005
* expect shaper_ma 0.9 0.0005
* expect bias_ma 0.4 0.0005
* expect buffer_ma 0.6 0.0005
* expect levelshift_ma 0.12 0.0005
* expect levelshift_logic_ua 12 0.01
* expect core_mw 16.16666 0.001
* expect core_mw 16.16661 0.001
* expect core_mw 15.50689 0.001
* expect core_mw 15.50684 0.001
* expect levelshift_mw 0.41032 0.0005
* expect blocks_mw 22.51575 0.001
* expect blocks_mw 22.84561 0.001
* expect blocks_mw 21.85602 0.001
* expect blocks_mw 22.18588 0.001
* expect pins_mw 22.51575 0.001
* expect pins_mw 22.84561 0.001
* expect pins_mw 21.85602 0.001
* expect pins_mw 22.18588 0.001
.include standin_blocks.spice
.include standin_shaper.spice
.include ../../benches/block_power.sp
