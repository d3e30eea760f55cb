* loop bench on the stand-in's three two-pole loops, margins computed from their transfer functions
* expect preamp_test_pm_deg 67.09 0.3
* expect preamp_gain_db 33.51 0.05
* expect preamp_physics_pm_deg 99.47 0.3
* expect preamp_reset_test_pm_deg 67.09 0.3
* expect preamp_reset_physics_pm_deg 99.47 0.3
* expect shaper_pm_deg 84.43 0.3
* expect shaper_pm_deg 76.32 0.3
* expect shaper_pm_deg 72.92 0.3
* expect shaper_pm_deg 60.04 0.3
* expect shaper_reset_pm_deg 72.92 0.3
* expect shaper_reset_pm_deg 60.04 0.3
* expect buffer_pm_deg 66.58 0.3
.include standin_crrc.spice
.include ../../benches/loop.sp
