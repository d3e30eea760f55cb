* arbpulse channel top

.subckt arbpulse_open IN FB VG SUM OUT FBK AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN

* logic to avdd
xshift_enable ENABLE en en_b DVDD AVDD AVSS levelshift
xshift_precharge PRECHARGE pre pre_b DVDD AVDD AVSS levelshift
xshift_reset RESET rst rst_b DVDD AVDD AVSS levelshift
xshift_hold HOLD held held_b DVDD AVDD AVSS levelshift
xshift_mode MODE physics physics_b DVDD AVDD AVSS levelshift
xshift_gain GAIN high_gain high_gain_b DVDD AVDD AVSS levelshift

* blocks
xbias en en_b rst rst_b vref ibcore ibshaper ibbuffer AVDD AVSS bias
xcore IN FB pz AVDD AVSS ibcore en en_b pre pre_b rst rst_b physics physics_b core
xshaper pz VG SUM sout vref AVDD AVSS ibshaper en en_b rst rst_b high_gain high_gain_b held held_b shaper
xbuffer sout FBK OUT AVDD AVSS ibbuffer en en_b buffer

* wires between blocks, rough estimates at about 0.2 fF/um of route; the top level is not drawn
xwire_pz pz AVSS cparasitic c=40f
xwire_sout sout AVSS cparasitic c=30f
xwire_vref vref AVSS cparasitic c=60f
xwire_ibcore ibcore AVSS cparasitic c=40f
xwire_ibshaper ibshaper AVSS cparasitic c=60f
xwire_ibbuffer ibbuffer AVSS cparasitic c=80f
xwire_en en AVSS cparasitic c=120f
xwire_en_b en_b AVSS cparasitic c=120f
xwire_rst rst AVSS cparasitic c=100f
xwire_rst_b rst_b AVSS cparasitic c=100f
xwire_pre pre AVSS cparasitic c=40f
xwire_pre_b pre_b AVSS cparasitic c=40f
xwire_held held AVSS cparasitic c=40f
xwire_held_b held_b AVSS cparasitic c=40f
xwire_physics physics AVSS cparasitic c=40f
xwire_physics_b physics_b AVSS cparasitic c=40f
xwire_high_gain high_gain AVSS cparasitic c=40f
xwire_high_gain_b high_gain_b AVSS cparasitic c=40f
.ends arbpulse_open

* feedback loops closed at their port pairs
.subckt arbpulse IN OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN
xchannel IN IN SUM SUM OUT OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN arbpulse_open
.ends arbpulse
