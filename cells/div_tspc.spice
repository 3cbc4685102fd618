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

* outputs, two stages on either side so q and qb switch together
XMt1 zt vdd z vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; pass gate in place of an inverter, sized to its delay
XMt2 zt vss z vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; pass gate in place of an inverter, sized to its delay
XMo1 q zt vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the next stage or the sampler
XMo2 q zt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next stage or the sampler
XMo3 zb z vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; half the output stage
XMo4 zb z vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; half the output stage
XMo5 qb zb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same drive as q
XMo6 qb zb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same drive as q

* wire estimates
Cwz z vss 1f ; feedback to the first stage
Cwk cki vss 1.5f ; clock to three stages
.ends div_tspc
