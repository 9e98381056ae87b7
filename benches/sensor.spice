* Sensor pair, drive sources and output load of the channel benches

* carriers, anti-phase about vcm
Vcarp carp_src 0 dc 0.45 ac 0.5 sin(0.45 0.5 {fcarrier})
Rcarp carp_src carp 50
Vcarn carn_src 0 dc 0.45 ac 0.5 180 sin(0.45 -0.5 {fcarrier})
Rcarn carn_src carn 50
* drive pad of each carrier electrode, 0.5 pF: a real node at the sensor's
* pad, 25 ps with the 50 Ohm drive, 0.03 % of a carrier period
Cpadp carp 0 0.5p
Cpadn carn 0 0.5p

* demodulation clock, high while carp is above vcm
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {0.5/fcarrier-1n} {1/fcarrier})
Rclk clk_src clk 50

* power-down input, high for the whole run unless a deck moves en_low and
* en_high, the times at which it falls and rises again
.param en_low=1 en_high=2
Ven en_src 0 pwl(0 {vdd} {en_low} {vdd} {en_low+1n} 0 {en_high} 0 {en_high+1n} {vdd})
Ren en_src en 50

* common-mode reference
Vvcm vcm_src 0 0.45
Rvcm vcm_src vcm 50

* sense capacitors, 0.1 pF each and +-dC/2 of imbalance
* The fixed part is a plain capacitor. The imbalance is charge-defined,
* Q = dC(t) * v, formed on an auxiliary node and copied into the electrode
* by an F source, because a ddt() term would vanish in .op, .ac and .noise.
* The node holds the charge in pC across 1 pF. With the whole charge formed
* that way, in C across 1 F, runs stopped at clock edges.
C0p carp sense 100f
Bqp qp 0 V = 1e12 * 0.5e-15 * v(delta) * (v(carp) - v(sense))
Vqp qp qp_cap 0
Cqp qp_cap 0 1p
Fqp carp sense Vqp 1
C0n carn sense 100f
Bqn qn 0 V = -1e12 * 0.5e-15 * v(delta) * (v(carn) - v(sense))
Vqn qn qn_cap 0
Cqn qn_cap 0 1p
Fqn carn sense Vqn 1

* bond-pad parasitic and output load
Cpar sense 0 {cpar}
Cload out 0 2p
