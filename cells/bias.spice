.subckt bias vdd vss en bypass vbn_osc vbn_div vbn_buf vvar

* enable
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, drives seven gates
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the pull-up for a mid-rail trip

* constant-gm core
* The gm of n1 is 1/rs whatever the mobility, threshold or supply, and the pair that the tail feeds follows
* it, so only the resistor's own spread reaches the start-up margin.
XMn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long and narrow, 0.4 v of overdrive at 25 ua keeps it in strong inversion
XMn2 pg n1 ns vss sky130_fd_pr__nfet_01v8 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four times n1, so the gm of n1 is exactly 1/rs
XRs ns vss vss sky130_fd_pr__res_high_po_0p35 l=7.4 ; 7.8 kohm, 50 ua at the outputs at typical
XMp1 n1 pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for a close mirror
XMp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for a close mirror

* start-up
XMs1 st enb vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, a few ua while the core runs
XMs2 st n1 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lets go once n1 is up
XMs3 pg st vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the mirror on out of the zero-current state
XMs4 st enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds the start-up off while disabled

* off
XMop pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror off while disabled
XMon n1 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; core off while disabled

* oscillator reference
XMpo vbn_ref pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice the core, 50 ua
XMro vbn_ref vbn_ref vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device that the tail mirrors

* tail gate filter
* One pole at 1.3 khz with the tail gate. Above the pole the resistor's noise reaches the gate as a current of
* 4kT/R into the capacitor, so a faster pole would need a larger capacitor to keep 1 mhz quiet.
XRf vbn_ref vbn_osc vss sky130_fd_pr__res_xhigh_po_0p35 l=530 ; 3.9 mohm, its thermal noise a tenth of the reference's own below the pole
XCf0 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 29 pf in 16 parts under the 30 um limit, with the tail gate about 31 pf
XCf1 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf2 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf3 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf4 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf5 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf6 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf7 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf8 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf9 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf10 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf11 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf12 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf13 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf14 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XCf15 vbn_osc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; a further part of the same capacitor
XMko vbn_osc enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps the tail off and empties the filter in standby

* filter bypass
* While bypass is high the switch shorts the filter resistor and eleven copies of the reference branch join it, so
* the filter charges at about 0.5 ma and settles through about 1 kohm. The copies are switched at their gates with
* no device in their current path, so the diode voltage is the same with the bypass open or closed. The pfet copies
* leave about 1 ns after the switch has opened, because their current stopping while the switch still conducts
* kicks the filter. Closing the bypass while the core runs, as a second band search does, puts the copies' gate
* charge on pg and upsets every reference for about 100 ns.
XMbpp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, drives the dummy, the delay and one gate
XMbpn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the pull-up for a mid-rail trip
XMsw vbn_ref bypass vbn_osc vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low threshold, under 1 kohm at ss_hot with the source near 0.82 v
XMsd vbn_osc bypassb vbn_osc vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half-size dummy, takes back the switch's charge at opening
XMdp boost bypassb vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long, about 1 ns of delay
XMdn boost bypassb vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, about 1 ns of delay
XMgp pg_boost boost pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet, since pg sits near 0.4 v; only gate charge flows
XMgu pg_boost boost vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the pfet copies off in tracking
XMgn gate_boost bypass vbn_ref vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; charges the diode copies' gates before the pfet copies join
XMgd gate_boost bypassb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the diode copies off in tracking
XMpq0 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq1 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq2 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq3 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq4 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq5 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq6 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq7 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq8 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq9 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMpq10 vbn_ref pg_boost vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; a copy of XMpo
XMrq0 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq1 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq2 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq3 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq4 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq5 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq6 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq7 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq8 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq9 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro
XMrq10 vbn_ref gate_boost vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a copy of XMro

* divider reference
XMpd vbn_div pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice the core, 50 ua
XMrd vbn_div vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device that the divider mirrors
XMkd vbn_div enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps the divider tails off in standby

* buffer reference
XMpb vbn_buf pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice the core, 50 ua
XMrb vbn_buf vbn_buf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device that the buffer mirrors
XMkb vbn_buf enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps the buffer tail off in standby

* varactor gate bias
XMsv rtv enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; about 25 mv at 70 ua, taken into the ratio
XRv1 rtv vvar vss sky130_fd_pr__res_high_po_0p35 l=19.14 ; upper part, sets vvar at 0.55 v, a third of the supply
XRv2 vvar rbv vss sky130_fd_pr__res_high_po_0p35 l=8.06 ; lower part, about 6 kohm source for the varactor bias resistors
XMbv rbv en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the lower part in standby so the keep-alive holds vvar
XCv vvar vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf, holds vvar against the tank's coupled ripple

* keep-alive
* vvar and the bank gate nodes behind their 100 ns bias chains stay charged through standby, so a wake does not
* recharge them while the oscillator runs.
XRk1 vdd vvar vss sky130_fd_pr__res_high_po_0p35 l=274.5 ; 5 ua, the same ratio as the main divider
XRk2 vvar vss vss sky130_fd_pr__res_high_po_0p35 l=121 ; 5 ua, the same ratio as the main divider
.ends bias
