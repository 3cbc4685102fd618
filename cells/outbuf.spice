.subckt outbuf vdd vss inp inn vbn en outp outn

* enable
XMNEN enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, static control
XMPEN enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, static control
XMNPASS vbn en bias vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; an nfet alone passes the 0.65 v bias into about 2 pf of tail gates
XMNOFF bias enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the tails off while disabled

* first stage, gates on the tank at vdd
XMI1P mid_n inp tail1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; switches fully on a 0.35 v tank swing
XMI1N mid_p inn tail1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; switches fully on a 0.35 v tank swing
XMT1 tail1 bias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=120 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; 1.5 ma, 30 times the 50 ua reference
XR1P vdd mid_n vss sky130_fd_pr__res_high_po_5p73 l=5.77 ; 400 ohm, 0.6 v swing into the second stage
XR1N vdd mid_p vss sky130_fd_pr__res_high_po_5p73 l=5.77 ; 400 ohm, 0.6 v swing into the second stage
cwmidn mid_n vss 5f ; estimated route between stages
cwmidp mid_p vss 5f ; estimated route between stages

* second stage
XMI2P outn mid_p tail2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; steers 4.5 ma on a 0.6 v swing
XMI2N outp mid_n tail2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; steers 4.5 ma on a 0.6 v swing
XMT2 tail2 bias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=360 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391 ; 4.5 ma, 90 times the 50 ua reference
* the kit's poly resistor model ignores mult, so each 100 ohm load is two 200 ohm instances.
XR2P1 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.24 ; half of 100 ohm, 0.9 v differential into about 80 ff
XR2P2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.24 ; half of 100 ohm, 0.9 v differential into about 80 ff
XR2N1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.24 ; half of 100 ohm, 0.9 v differential into about 80 ff
XR2N2 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.24 ; half of 100 ohm, 0.9 v differential into about 80 ff
.ends outbuf
