* Synthetic runs for the pile-up measure, ten bunches. Every bunch is a triangle of 100 mV per pC above a
* baseline of 1.2 V, rising over 50 ns from its start at 100 ns + k times 330 ns and falling back over the
* time fall. Chain e sums the bunches as charged, chain s with the heights of bunches 2 and 6 scaled, and
* chain c holds each bunch's charge in pC around its start. The weights pick the run that OUT shows. A case
* sets the parameters scale2, scale6, fall and single_fall.
.subckt train_bunch exact_top exact_bottom scaled_top scaled_bottom charge_top charge_bottom k=0 q=1 scale=1
vexact exact_top exact_bottom pwl(0 0 {100n + k*330n} 0 {150n + k*330n} {0.1*q} {150n + fall + k*330n} 0)
vscaled scaled_top scaled_bottom pwl(0 0 {100n + k*330n} 0 {150n + k*330n} {0.1*q*scale} {150n + fall + k*330n} 0)
vcharge charge_top charge_bottom pwl(0 0 {40n + k*330n} 0 {41n + k*330n} {q} {300n + k*330n} {q} {301n + k*330n} 0)
.ends train_bunch

x0 e1 0 s1 0 c1 0 train_bunch k=0 q=2.0
x1 e2 e1 s2 s1 c2 c1 train_bunch k=1 q=3.0
x2 e3 e2 s3 s2 c3 c2 train_bunch k=2 q=1.5 scale={scale2}
x3 e4 e3 s4 s3 c4 c3 train_bunch k=3 q=4.0
x4 e5 e4 s5 s4 c5 c4 train_bunch k=4 q=2.5
x5 e6 e5 s6 s5 c6 c5 train_bunch k=5 q=1.0
x6 e7 e6 s7 s6 c7 c6 train_bunch k=6 q=3.5 scale={scale6}
x7 e8 e7 s8 s7 c8 c7 train_bunch k=7 q=5.0
x8 e9 e8 s9 s8 c9 c8 train_bunch k=8 q=1.0
x9 e10 e9 s10 s9 c10 c9 train_bunch k=9 q=3.0

vsingle single 0 pwl(0 0 100n 0 150n 0.1 {150n + single_fall} 0)
vwsingle wsingle 0 0
vwexact wexact 0 0
vwscaled wscaled 0 0
bout out 0 v = 1.2 + v(wsingle)*v(single) + v(wexact)*v(e10) + v(wscaled)*v(s10)
bcharge charge 0 v = v(c10)
