* arbpulse transfer curve for the datasheet
* The linearity bench runs as it does for its row, and its charges, peaks and straight line are written out.
.include linearity.sp

.control
setplot const
let line = height_mean + slope*(charges - charge_mean)
let full_scale = heights[length(heights) - 1]
setplot new
let charge_pc = const.charges*1e12
let peak_mv = const.heights*1e3
let line_mv = const.line*1e3
let deviation_pct = (const.heights - const.line)/const.full_scale*100
setscale charge_pc
set wr_singlescale
set wr_vecnames
wrdata transfer.txt peak_mv line_mv deviation_pct
.endc
