* netlist for the pair finder: a nested core, two fingers a side, decoys on the tank
.subckt core a b tail vss
XF1 a b tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.54
XF2 a b tail vss sky130_fd_pr__nfet_01v8 w = 12 l = 0.15 nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.54
XF3 b a tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
+ nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.54
XF4 b a tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.32 pd=13.16 ps=17.54 $ second finger
.ends core

.subckt osc outp outn vdd vss vbn
Xcore outp outn tail vss core
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.38 pd=46 ps=50.6
XMB vbase outp vbase vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends osc
