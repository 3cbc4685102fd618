.subckt div_tspc vdd vss ck rst_n preset q qb

* reset and preset levels
XMr1 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static, minimum pair
XMr2 rst rst_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum pair
XMp1 pb preset vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static, minimum pair
XMp2 pb preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum pair

* internal clock, held high in reset
XMg1 gn rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nor series pull-up, three times the pull-down
XMg2 ckn ck gn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nor series pull-up
XMg3 ckn ck vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor pull-down
XMg4 ckn rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
XMk1 cki ckn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives about 6 um of clock gates
XMk2 cki ckn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives about 6 um of clock gates

* first stage, x is the inverse of z while the clock is low
XMs1 n1 z vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series, twice the pull-down
XMs2 x cki n1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
XMs3 x z vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single pull-down
XMs4 x rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears x in reset, minimum to spare the node

* second stage, precharged while the clock is low
XMs5 y cki vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; precharge
XMs6 y x n2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, evaluate inside half a period
XMs7 n2 cki vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
XMs8 y rst n4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; y low in reset when preset is low
XMs9 n4 pb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; y low in reset when preset is low
XMs10 n5 rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; y high in reset when preset is high
XMs11 y pb n5 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; y high in reset when preset is high

* third stage, z toggles on the rising clock
XMs12 z y vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-up
XMs13 z cki n3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
XMs14 n3 y vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series

* outputs
* z sees one inverter, and w splits into a pass gate (qb side) and an inverter (q side), so each path to fb and
* fbb holds one nfet and one pfet pull in either sense. The pass gate is sized to the inverter's delay and the
* cross pair on q and qb pulls the remaining skew together.
XMw1 w z vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.38 ad=0.69 as=0.69 pd=5.34 ps=5.34 ; the only load on z besides the first stage
XMw2 w z vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.95 ad=0.276 as=0.276 pd=2.48 ps=2.48 ; the only load on z besides the first stage
XMt1 wt vdd w vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.73 ad=0.212 as=0.212 pd=2.04 ps=2.04 ; pass gate, delay matched to XMa1 and XMa2 at every corner
XMt2 wt vss w vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.73 ad=0.792 as=0.792 pd=6.04 ps=6.04 ; pass gate, delay matched to XMa1 and XMa2 at every corner
XMa1 wb w vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.45 ad=0.711 as=0.711 pd=5.48 ps=5.48 ; inverter in step with the pass gate
XMa2 wb w vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.98 ad=0.284 as=0.284 pd=2.54 ps=2.54 ; inverter in step with the pass gate
XMo1 q wb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.2 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; drives the next stage or the sampler
XMo2 q wb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives the next stage or the sampler
XMo3 qb wt vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.05 ad=1.465 as=1.465 pd=10.68 ps=10.68 ; a fifth above q, for the pass gate's slower edge
XMo4 qb wt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.02 ad=0.586 as=0.586 pd=4.62 ps=4.62 ; a fifth above q, for the pass gate's slower edge
XMx1 qb q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.32 ad=0.383 as=0.383 pd=3.22 ps=3.22 ; cross pair, a third of the drivers
XMx2 qb q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.51 ad=0.148 as=0.148 pd=1.6 ps=1.6 ; cross pair, a third of the drivers
XMx3 q qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.32 ad=0.383 as=0.383 pd=3.22 ps=3.22 ; cross pair, a third of the drivers
XMx4 q qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.51 ad=0.148 as=0.148 pd=1.6 ps=1.6 ; cross pair, a third of the drivers

* wire estimates
Cwz z vss 1f ; feedback to the first stage
Cwk cki vss 1.5f ; clock to three stages
.ends div_tspc
