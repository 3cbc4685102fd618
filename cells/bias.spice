.subckt bias vdd vss en vbn_osc vbn_div vbn_buf vvar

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
XMpo vbn_osc pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice the core, 50 ua
XMro vbn_osc vbn_osc vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device that the tail mirrors
XMko vbn_osc enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps the tail off in standby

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
