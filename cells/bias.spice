.subckt bias vdd vss en vbn_osc vbn_div vbn_buf vvar

* enable
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, drives five gates
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the pull-up for a mid-rail trip

* oscillator reference
XMso rto enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 1 percent of the drop at 50 ua
XRo rto vbn_osc vss sky130_fd_pr__res_high_po_0p35 l=17.9 ; 50 ua through the diode at typical
XMro vbn_osc vbn_osc vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device that the tail mirrors
XMko vbn_osc enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps the tail off in standby

* divider reference
XMsd rtd enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 1 percent of the drop at 50 ua
XRd rtd vbn_div vss sky130_fd_pr__res_high_po_0p35 l=17.9 ; 50 ua through the diode at typical
XMrd vbn_div vbn_div vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device that the divider mirrors
XMkd vbn_div enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps the divider tails off in standby

* buffer reference
XMsb rtb enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; about 1 percent of the drop at 50 ua
XRb rtb vbn_buf vss sky130_fd_pr__res_high_po_0p35 l=17.9 ; 50 ua through the diode at typical
XMrb vbn_buf vbn_buf vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference device that the buffer mirrors
XMkb vbn_buf enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamps the buffer tail off in standby

* varactor gate bias
XMsv rtv enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; about 25 mv at 70 ua, taken into the ratio
XRv1 rtv vvar vss sky130_fd_pr__res_high_po_0p35 l=19.14 ; upper part, sets vvar at 0.55 v, a third of the supply
XRv2 vvar vss vss sky130_fd_pr__res_high_po_0p35 l=8.06 ; lower part, about 6 kohm source for the varactor bias resistors
XCv vvar vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf, holds vvar against the tank's coupled ripple
.ends bias
