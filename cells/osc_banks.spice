.subckt osc_coarse_bit outp outn vdd vss vbias tail vbn code n=1
XMN gate code vss vss sky130_fd_pr__nfet_01v8 w={0.42*(n+1)} l=0.15 nf=1 ad={0.1218*(n+1)} as={0.1218*(n+1)} pd={0.84*(n+1)+0.58} ps={0.84*(n+1)+0.58} $ grows with the switch so the upper bits settle inside 1 ns
XMP gate code vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*(n+1)} l=0.15 nf=1 ad={0.2436*(n+1)} as={0.2436*(n+1)} pd={1.68*(n+1)+0.58} ps={1.68*(n+1)+0.58} $ twice the nfet for a balanced inverter
XCG gate vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 ff, holds the miller kick of a code edge on the small bits
XCP outp dp sky130_fd_pr__cap_mim_m3_1 w={n*3.746-0.15} l=3.596 $ n unit cells of the coarse step
XCN outn dn sky130_fd_pr__cap_mim_m3_1 w={n*3.746-0.15} l=3.596 $ n unit cells of the coarse step
XMS dp gate dn vss sky130_fd_pr__nfet_01v8 w={n*7.8} l=0.15 nf={2*n} ad={n*1.131} as={(n+1)*1.131} pd={n*8.38} ps={(n+1)*8.38} $ on resistance for a unit q near 40
XRP1 dp hp vss sky130_fd_pr__res_high_po_0p35 l=53 $ half of a 100 kohm hold, light on the tank
XRP2 hp vbias vss sky130_fd_pr__res_high_po_0p35 l=53 $ half of a 100 kohm hold, light on the tank
XRN1 dn hn vss sky130_fd_pr__res_high_po_0p35 l=53 $ half of a 100 kohm hold, light on the tank
XRN2 hn vbias vss sky130_fd_pr__res_high_po_0p35 l=53 $ half of a 100 kohm hold, light on the tank

* tail segment, on while the bit's capacitance is in
XMT seg vbn vss vss sky130_fd_pr__nfet_01v8 w={9*n} l=0.5 nf={2*n} ad={1.305*n} as={1.305*(n+1)} pd={9.58*n} ps={9.58*(n+1)} $ 2.25 bias references a coarse unit, so the margin stays flat across the bands
XMTS tail gate seg vss sky130_fd_pr__nfet_01v8 w={1.5*n} l=0.15 nf=1 ad={0.435*n} as={0.435*n} pd={3*n+0.58} ps={3*n+0.58} $ under 60 mv across it at ss_hot
.ends osc_coarse_bit

.subckt osc_fine_unit gp gn vdd vss code
XMN sd code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the load is a few femtofarads
XMP sd code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced inverter
XMVP sd gp sd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gate area for the fine step, short for channel q
XMVN sd gn sd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gate area for the fine step, short for channel q
XCD sd vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 ff, holds the miller kick of a code edge
.ends osc_fine_unit

.subckt osc_track_unit gp gn vdd vss code
XMN sd code vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, settles the unit and its decoupling inside 3 ns
XMP sd code vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet for a balanced inverter
XMVP sd gp sd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.3 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34 $ gate area for the tracking step
XMVN sd gn sd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.3 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34 $ gate area for the tracking step
XCD sd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 ff, grounds the varactors' second harmonic and the code edge's kick
.ends osc_track_unit

.subckt osc_prop_unit gp gn vdd vss code
XMN drive code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it drives a resistor
XMP drive code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a balanced inverter
XRA drive sd vss sky130_fd_pr__res_high_po_0p35 l=131 $ seven tenths of the divider, low level at 0.7 vdd
XRB vdd sd vss sky130_fd_pr__res_high_po_0p35 l=52.7 $ three tenths of the divider, 10 ua when low
XCD drive vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 ff, damps the miller kick of the code edge
XMVP sd gp sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
XMVN sd gn sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum varactor
.ends osc_prop_unit
