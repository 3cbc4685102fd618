.subckt div_cml vdd vss ckp ckn vbn rst_n q qb

* clock coupling
XCcp ckp cka sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; about 130 ff, three quarters of the swing reaches the gates
XCcn ckn ckb sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; same as the other side
XRcp vck cka vss sky130_fd_pr__res_high_po_0p35 l=20 ; 20 kohm, corner near 60 mhz
XRcn vck ckb vss sky130_fd_pr__res_high_po_0p35 l=20 ; same as the other side

* clock common mode from a replica of the clock pair and tail
XRck vdd vck vss sky130_fd_pr__res_high_po_0p35 l=17 ; drops the rest of vdd at 50 ua
XMck vck vck vrk vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; denser than the clock pair, lifts the tails out of triode
XMrk vrk vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 ua, as the bias reference

* master latch, transparent while ckb is high
XMtm tm vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.86 as=9.86 pd=74.3 ps=74.3 ; 16 times the reference, 0.8 ma
XMcm1 dm ckb tm vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.9 as=2.9 pd=22.6 ps=22.6 ; wide, steers the tail with 0.3 v of clock
XMcm2 hm cka tm vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.9 as=2.9 pd=22.6 ps=22.6 ; wide, steers the tail with 0.3 v of clock
XMdm1 mn sn dm vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=13.3 ps=13.3 ; input pair, d is the slave's inverse
XMdm2 mp sp dm vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=13.3 ps=13.3 ; input pair
XMxm1 mn mp hm vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=2.18 as=2.18 pd=18.6 ps=18.6 ; wide for gm at low current density, regenerates at ss_hot
XMxm2 mp mn hm vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=2.18 as=2.18 pd=18.6 ps=18.6 ; wide for gm at low current density, regenerates at ss_hot
XRmp vdd mp vss sky130_fd_pr__res_high_po_1p41 l=3 ; 970 ohm, 0.7 v swing
XRmn vdd mn vss sky130_fd_pr__res_high_po_1p41 l=3 ; 970 ohm, 0.7 v swing

* slave latch, transparent while cka is high
XMts ts vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=64 nf=16 ad=9.86 as=9.86 pd=74.3 ps=74.3 ; 16 times the reference, 0.8 ma
XMcs1 ds cka ts vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.9 as=2.9 pd=22.6 ps=22.6 ; wide, steers the tail with 0.3 v of clock
XMcs2 hs ckb ts vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.9 as=2.9 pd=22.6 ps=22.6 ; wide, steers the tail with 0.3 v of clock
XMds1 sn mp ds vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=13.3 ps=13.3 ; input pair
XMds2 sp mn ds vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.74 as=1.74 pd=13.3 ps=13.3 ; input pair
XMxs1 sn sp hs vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=2.18 as=2.18 pd=18.6 ps=18.6 ; wide for gm at low current density, regenerates at ss_hot
XMxs2 sp sn hs vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=2.18 as=2.18 pd=18.6 ps=18.6 ; wide for gm at low current density, regenerates at ss_hot
XRsp vdd sp vss sky130_fd_pr__res_high_po_1p41 l=3 ; 970 ohm, 0.7 v swing
XRsn vdd sn vss sky130_fd_pr__res_high_po_1p41 l=3 ; 970 ohm, 0.7 v swing

* reset steers the slave tail into sn
* it sinks the tail current rather than shorting sn, so standby with the tails off draws nothing here
XMri rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the reset steering and five gates
XMrn rst rst_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the pull-up
XMrs sn rst ts vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; takes most of the slave tail, none when the tail is off

* cml to cmos, q side
* the first gates are nors with rst so that a and c may float in standby without a crowbar current
XMta ta vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=5.22 as=5.22 pd=38.4 ps=38.4 ; 0.4 ma tail
XMa1 ga sp ta vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to spare the slave's load
XMa2 a sn ta vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to spare the slave's load
XMpa1 ga ga vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; mirror, pole well above 3 ghz
XMpa2 a ga vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; mirror output
XMia1 pa rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; nor series pull-up, doubled
XMia2 b a pa vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; nor series pull-up, doubled
XMia3 b a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor pull-down
XMia4 b rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
XMqa1 q b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand with rst_n, drives the first tspc
XMqa2 q rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand with rst_n
XMqa3 q b nq vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series
XMqa4 nq rst_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series

* cml to cmos, qb side
XMtb tb vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=5.22 as=5.22 pd=38.4 ps=38.4 ; 0.4 ma tail
XMb1 gb sn tb vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to spare the slave's load
XMb2 c sp tb vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small to spare the slave's load
XMpb1 gb gb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; mirror, pole well above 3 ghz
XMpb2 c gb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; mirror output
XMib1 pc rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; nor series pull-up, doubled
XMib2 e c pc vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.87 as=0.87 pd=7.0 ps=7.0 ; nor series pull-up, doubled
XMib3 e c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor pull-down
XMib4 e rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; static, minimum
XMqb1 qb e pq vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=1.3 as=1.3 pd=10.3 ps=10.3 ; nor with rst, series pair doubled
XMqb2 pq rst vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=1.3 as=1.3 pd=10.3 ps=10.3 ; nor with rst
XMqb3 qb e vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nor pull-down
XMqb4 qb rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; nor pull-down

* wire estimates
Cwm1 mp vss 3f ; latch output routing
Cwm2 mn vss 3f ; latch output routing
Cws1 sp vss 4f ; latch output routing, longer to the converters
Cws2 sn vss 4f ; latch output routing, longer to the converters
Cwk1 cka vss 3f ; clock fan-out to both latches
Cwk2 ckb vss 3f ; clock fan-out to both latches
.ends div_cml
