* a leaf with an ideal resistor and a MOS without junction areas, which tests/devices.tcl must refuse
.subckt core a b
r1 a b 1k
xm1 a b b b sg13_hv_nmos w=1u l=1u ng=1
.ends core
