* klavik oscillator on its coil and loads with the bias cell, codes stepped inside one transient

* models, cells and coil of the corner; code, enable and kick sources with the run length
.include corner.spice
.include drive.spice

* variables that name the oscillator's inner nets as the netlist does (b0_gate, fine0_sd)
.include probes.spice

vsupply vdd 0 {vdd}
vtail_sense vss 0 0

xbias vdd 0 en bypass vbn vbn_div vbn_buf vvar bias
xcoil outp outn vdd coil
xosc outp outn vdd vss vbn vvar cband0 cband1 cband2 cband3 cband4 cfine0 cfine1 cfine2 cfine3 cfine4 cfine5
+ cfine6 cfine7 cfine8 cfine9 cfine10 cfine11 cfine12 cfine13 cfine14 cfine15 cfine16 cfine17 cfine18 cfine19
+ cfine20 cfine21 cfine22 cfine23 cfine24 cfine25 cfine26 cfine27 cfine28 cfine29 cfine30 cfine31 cfine32
+ cfine33 cfine34 cfine35 cfine36 cfine37 cfine38 cfine39 cfine40 cfine41 cfine42 cfine43 cfine44 cfine45
+ cfine46 cfine47 cfine48 cfine49 cfine50 cfine51 cfine52 cfine53 cfine54 cfine55 cfine56 cfine57 cfine58
+ cfine59 cfine60 cfine61 cfine62 cfine63 cprop0 cprop1 ctrack0 ctrack1 ctrack2 ctrack3 ctrack4 ctrack5
+ ctrack6 ctrack7 ctrack8 ctrack9 ctrack10 ctrack11 ctrack12 ctrack13 ctrack14 ctrack15 ctrack16 ctrack17
+ ctrack18 ctrack19 ctrack20 ctrack21 ctrack22 ctrack23 ctrack24 ctrack25 ctrack26 ctrack27 ctrack28 ctrack29
+ ctrack30 ctrack31 osc

* divider input, output buffer and the serializer's clock pair
xdiv vdd 0 outp outn vbn_div vdd divq divqb div_cml
xbuf vdd 0 outp outn vbn_buf vdd clkp clkn outbuf
xserp serd clkp sertail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsern serd clkn sertail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vserd serd 0 1.2
rsertail sertail 0 400
cserp clkp 0 50f
csern clkn 0 50f

.options method=trap klu

.control
save v(outp) v(outn) v(vdd) i(vtail_sense) v(vbn) v(vvar) v(xosc.tail) v(xosc.vbias) v(xosc.gfp) v(xosc.gfn)
+ v(xosc.gtp) v(xosc.gtn) v(cband0) v(cband1) v(cband2) v(cband3) v(cband4) v(cfine0) v(cfine63) v(cprop0)
+ v(cprop1) v(ctrack0) v(ctrack31) v($b0_gate) v($b0_dp) v($b0_dn) v($b0_seg) v($b1_gate) v($b1_dp) v($b1_dn)
+ v($b1_seg) v($b2_gate) v($b2_dp) v($b2_dn) v($b2_seg) v($b3_gate) v($b3_dp) v($b3_dn) v($b3_seg) v($b4_gate)
+ v($b4_dp) v($b4_dn) v($b4_seg) v($fine0_sd) v($fine63_sd) v($track0_sd) v($track31_sd) v($prop0_sd)
+ v($prop1_sd) v($prop0_drive) v($prop1_drive)
tran $&step_time $&stop_time 0 $&step_time

let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata waveform.txt vdiff v(outp) v(outn) i(vtail_sense) v(vbn) v(vvar)

* device stress, the largest of |vgs| |vgd| |vds| over the run; units of a bank share every waveform
* with the units in the same state, so the first and last unit of each bank stand for all of them,
* and the first instance of a coarse bit for its other parts
define larger(a, b) (a + b + abs(a - b)) / 2
define stress(d, g, s) larger(larger(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))
let stress_pair_p = stress(v(outp), v(outn), v(xosc.tail))
let stress_pair_n = stress(v(outn), v(outp), v(xosc.tail))
let stress_tail = stress(v(xosc.tail), v(vbn), 0)
let stress_base_p = stress(v(xosc.vbias), v(outp), v(xosc.vbias))
let stress_base_n = stress(v(xosc.vbias), v(outn), v(xosc.vbias))
let stress_b0_inverter_n = stress(v($b0_gate), v(cband0), 0)
let stress_b0_inverter_p = stress(v($b0_gate), v(cband0), v(vdd))
let stress_b0_switch = stress(v($b0_dp), v($b0_gate), v($b0_dn))
let stress_b0_segment = stress(v($b0_seg), v(vbn), 0)
let stress_b0_segment_switch = stress(v(xosc.tail), v($b0_gate), v($b0_seg))
let stress_b1_inverter_n = stress(v($b1_gate), v(cband1), 0)
let stress_b1_inverter_p = stress(v($b1_gate), v(cband1), v(vdd))
let stress_b1_switch = stress(v($b1_dp), v($b1_gate), v($b1_dn))
let stress_b1_segment = stress(v($b1_seg), v(vbn), 0)
let stress_b1_segment_switch = stress(v(xosc.tail), v($b1_gate), v($b1_seg))
let stress_b2_inverter_n = stress(v($b2_gate), v(cband2), 0)
let stress_b2_inverter_p = stress(v($b2_gate), v(cband2), v(vdd))
let stress_b2_switch = stress(v($b2_dp), v($b2_gate), v($b2_dn))
let stress_b2_segment = stress(v($b2_seg), v(vbn), 0)
let stress_b2_segment_switch = stress(v(xosc.tail), v($b2_gate), v($b2_seg))
let stress_b3_inverter_n = stress(v($b3_gate), v(cband3), 0)
let stress_b3_inverter_p = stress(v($b3_gate), v(cband3), v(vdd))
let stress_b3_switch = stress(v($b3_dp), v($b3_gate), v($b3_dn))
let stress_b3_segment = stress(v($b3_seg), v(vbn), 0)
let stress_b3_segment_switch = stress(v(xosc.tail), v($b3_gate), v($b3_seg))
let stress_b4_inverter_n = stress(v($b4_gate), v(cband4), 0)
let stress_b4_inverter_p = stress(v($b4_gate), v(cband4), v(vdd))
let stress_b4_switch = stress(v($b4_dp), v($b4_gate), v($b4_dn))
let stress_b4_segment = stress(v($b4_seg), v(vbn), 0)
let stress_b4_segment_switch = stress(v(xosc.tail), v($b4_gate), v($b4_seg))
let stress_fine0_inverter_n = stress(v($fine0_sd), v(cfine0), 0)
let stress_fine0_inverter_p = stress(v($fine0_sd), v(cfine0), v(vdd))
let stress_fine0_varactor_p = stress(v($fine0_sd), v(xosc.gfp), v($fine0_sd))
let stress_fine0_varactor_n = stress(v($fine0_sd), v(xosc.gfn), v($fine0_sd))
let stress_fine63_inverter_n = stress(v($fine63_sd), v(cfine63), 0)
let stress_fine63_inverter_p = stress(v($fine63_sd), v(cfine63), v(vdd))
let stress_fine63_varactor_p = stress(v($fine63_sd), v(xosc.gfp), v($fine63_sd))
let stress_fine63_varactor_n = stress(v($fine63_sd), v(xosc.gfn), v($fine63_sd))
let stress_track0_inverter_n = stress(v($track0_sd), v(ctrack0), 0)
let stress_track0_inverter_p = stress(v($track0_sd), v(ctrack0), v(vdd))
let stress_track0_varactor_p = stress(v($track0_sd), v(xosc.gtp), v($track0_sd))
let stress_track0_varactor_n = stress(v($track0_sd), v(xosc.gtn), v($track0_sd))
let stress_track31_inverter_n = stress(v($track31_sd), v(ctrack31), 0)
let stress_track31_inverter_p = stress(v($track31_sd), v(ctrack31), v(vdd))
let stress_track31_varactor_p = stress(v($track31_sd), v(xosc.gtp), v($track31_sd))
let stress_track31_varactor_n = stress(v($track31_sd), v(xosc.gtn), v($track31_sd))
let stress_prop0_inverter_n = stress(v($prop0_drive), v(cprop0), 0)
let stress_prop0_inverter_p = stress(v($prop0_drive), v(cprop0), v(vdd))
let stress_prop0_varactor_p = stress(v($prop0_sd), v(xosc.gfp), v($prop0_sd))
let stress_prop0_varactor_n = stress(v($prop0_sd), v(xosc.gfn), v($prop0_sd))
let stress_prop1_inverter_n = stress(v($prop1_drive), v(cprop1), 0)
let stress_prop1_inverter_p = stress(v($prop1_drive), v(cprop1), v(vdd))
let stress_prop1_varactor_p = stress(v($prop1_sd), v(xosc.gfp), v($prop1_sd))
let stress_prop1_varactor_n = stress(v($prop1_sd), v(xosc.gfn), v($prop1_sd))
print stress_pair_p stress_pair_n stress_tail stress_base_p stress_base_n
print stress_b0_inverter_n stress_b0_inverter_p stress_b0_switch stress_b0_segment stress_b0_segment_switch
print stress_b1_inverter_n stress_b1_inverter_p stress_b1_switch stress_b1_segment stress_b1_segment_switch
print stress_b2_inverter_n stress_b2_inverter_p stress_b2_switch stress_b2_segment stress_b2_segment_switch
print stress_b3_inverter_n stress_b3_inverter_p stress_b3_switch stress_b3_segment stress_b3_segment_switch
print stress_b4_inverter_n stress_b4_inverter_p stress_b4_switch stress_b4_segment stress_b4_segment_switch
print stress_fine0_inverter_n stress_fine0_inverter_p stress_fine0_varactor_p stress_fine0_varactor_n
print stress_fine63_inverter_n stress_fine63_inverter_p stress_fine63_varactor_p stress_fine63_varactor_n
print stress_track0_inverter_n stress_track0_inverter_p stress_track0_varactor_p stress_track0_varactor_n
print stress_track31_inverter_n stress_track31_inverter_p stress_track31_varactor_p stress_track31_varactor_n
print stress_prop0_inverter_n stress_prop0_inverter_p stress_prop0_varactor_p stress_prop0_varactor_n
print stress_prop1_inverter_n stress_prop1_inverter_p stress_prop1_varactor_p stress_prop1_varactor_n

let last = time[length(time) - 1]
echo "stop_time = $&last"
rusage time
.endc
.end
