* small oscillator for the branch finder: two fine units and a proportional unit on one node, two tracking units
.subckt unit gp gn vdd vss code
XMN sd code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP sd code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMVP sd gp sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMVN sd gn sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
.ends unit

.subckt osc outp outn vdd vss vbn vvar band0 fine0 fine1 prop0 track0 track1
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=7 as=7 pd=49 ps=49
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=7 as=7 pd=49 ps=49
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=12 as=12 pd=81 ps=81
XB0 outp outn vdd vss band0 coarse
XCFP outp gfp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCFN outn gfn sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRFP0 gfp gfp1 vss sky130_fd_pr__res_high_po_0p35 l=17
XRFP1 gfp1 vvar vss sky130_fd_pr__res_high_po_0p35 l=17
XRFN gfn vvar vss sky130_fd_pr__res_high_po_0p35 l=34
XF0 gfp gfn vdd vss fine0 unit
XF1 gfp gfn vdd vss fine1 unit
XP0 gfp gfn vdd vss prop0 unit
cwgfp gfp vss 5f
XCTP outp gtp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCTN outn gtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRTP gtp vvar vss sky130_fd_pr__res_high_po_0p35 l=8
XRTN gtn vvar vss sky130_fd_pr__res_high_po_0p35 l=8
XT0 gtp gtn vdd vss track0 unit
XT1 gtp gtn vdd vss track1 unit
cwtail tail vss 10f
.ends osc

* the same with a tracking unit wired onto the fine node by mistake
.subckt osc_crossed outp outn vdd vss vbn vvar band0 fine0 fine1 prop0 track0 track1
XCFP outp gfp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCFN outn gfn sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XF0 gfp gfn vdd vss fine0 unit
XF1 gfp gfn vdd vss fine1 unit
XP0 gfp gfn vdd vss prop0 unit
XT0 gfp gfn vdd vss track0 unit
XCTP outp gtp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCTN outn gtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XT1 gtp gtn vdd vss track1 unit
.ends osc_crossed
