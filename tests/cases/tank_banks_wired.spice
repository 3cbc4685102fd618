* the small oscillator flat, as an extraction writes it, with wiring capacitors between the banks, to the bias,
* the tail, a bias port and the substrate
.subckt osc outp outn vdd vss vbn vvar band0 fine0 fine1 prop0 track0 track1
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
XMB vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCFP outp gfp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCFN outn gfn sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRFP gfp vvar vss sky130_fd_pr__res_high_po_0p35 l=34
XRFN gfn vvar vss sky130_fd_pr__res_high_po_0p35 l=34
XF0_MVP xf0_sd gfp xf0_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XF0_MVN xf0_sd gfn xf0_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XF0_MN xf0_sd fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1_MVP xf1_sd gfp xf1_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XF1_MVN xf1_sd gfn xf1_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XF1_MN xf1_sd fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0_MVP xp0_sd gfp xp0_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XP0_MVN xp0_sd gfn xp0_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XP0_MN xp0_sd prop0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCTP outp gtp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCTN outn gtn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRTP gtp vvar vss sky130_fd_pr__res_high_po_0p35 l=8
XRTN gtn vvar vss sky130_fd_pr__res_high_po_0p35 l=8
XT0_MVP xt0_sd gtp xt0_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XT0_MVN xt0_sd gtn xt0_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XT0_MN xt0_sd track0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1_MVP xt1_sd gtp xt1_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XT1_MVN xt1_sd gtn xt1_sd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XT1_MN xt1_sd track1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 gfp gtp 0.31f
C1 gfn vbias 0.12f
C2 gtn tail 0.2f
C3 gfp vss 4.8f
C4 xf0_sd vbn 0.05f
C5 gtp VSUBS 2.1f
C6 outp gfp 0.4f
C7 tail vbias 0.3f
.ends osc
