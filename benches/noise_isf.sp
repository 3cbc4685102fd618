* klavik noise bench: oscillator impulse sensitivity from charge kicks, read against a kick-free twin
.include corner.spice
.include ../top/coil.spice

* per run: code levels, kick currents and analysis settings
.include codes.spice
.include kicks.spice
.include run.spice

vdd vdd 0 {vdd}
vss vss 0 0

* kicked oscillator
xbiask vdd vss vdd vss vbnk vbndk vbnbk vvark bias
xcoilk kp kn vdd coil
xk kp kn vdd vss vbnk vvark
+ kband0 kband1 kband2 kband3 kband4 kfine0 kfine1 kfine2 kfine3 kfine4 kfine5 kfine6 kfine7 kfine8
+ kfine9 kfine10 kfine11 kfine12 kfine13 kfine14 kfine15 kfine16 kfine17 kfine18 kfine19 kfine20
+ kfine21 kfine22 kfine23 kfine24 kfine25 kfine26 kfine27 kfine28 kfine29 kfine30 kfine31 kfine32
+ kfine33 kfine34 kfine35 kfine36 kfine37 kfine38 kfine39 kfine40 kfine41 kfine42 kfine43 kfine44
+ kfine45 kfine46 kfine47 kfine48 kfine49 kfine50 kfine51 kfine52 kfine53 kfine54 kfine55 kfine56
+ kfine57 kfine58 kfine59 kfine60 kfine61 kfine62 kfine63 kprop0 kprop1 ktrack0 ktrack1 ktrack2
+ ktrack3 ktrack4 ktrack5 ktrack6 ktrack7 ktrack8 ktrack9 ktrack10 ktrack11 ktrack12 ktrack13
+ ktrack14 ktrack15 ktrack16 ktrack17 ktrack18 ktrack19 ktrack20 ktrack21 ktrack22 ktrack23 ktrack24
+ ktrack25 ktrack26 ktrack27 ktrack28 ktrack29 ktrack30 ktrack31
+ osc
cloadkp kp vss 50f $ divider and output buffer inputs
cloadkn kn vss 50f $ divider and output buffer inputs

* kick-free twin
xbiasf vdd vss vdd vss vbnf vbndf vbnbf vvarf bias
xcoilf fp fn vdd coil
xf fp fn vdd vss vbnf vvarf
+ fband0 fband1 fband2 fband3 fband4 ffine0 ffine1 ffine2 ffine3 ffine4 ffine5 ffine6 ffine7 ffine8
+ ffine9 ffine10 ffine11 ffine12 ffine13 ffine14 ffine15 ffine16 ffine17 ffine18 ffine19 ffine20
+ ffine21 ffine22 ffine23 ffine24 ffine25 ffine26 ffine27 ffine28 ffine29 ffine30 ffine31 ffine32
+ ffine33 ffine34 ffine35 ffine36 ffine37 ffine38 ffine39 ffine40 ffine41 ffine42 ffine43 ffine44
+ ffine45 ffine46 ffine47 ffine48 ffine49 ffine50 ffine51 ffine52 ffine53 ffine54 ffine55 ffine56
+ ffine57 ffine58 ffine59 ffine60 ffine61 ffine62 ffine63 fprop0 fprop1 ftrack0 ftrack1 ftrack2
+ ftrack3 ftrack4 ftrack5 ftrack6 ftrack7 ftrack8 ftrack9 ftrack10 ftrack11 ftrack12 ftrack13
+ ftrack14 ftrack15 ftrack16 ftrack17 ftrack18 ftrack19 ftrack20 ftrack21 ftrack22 ftrack23 ftrack24
+ ftrack25 ftrack26 ftrack27 ftrack28 ftrack29 ftrack30 ftrack31
+ osc
cloadfp fp vss 50f $ divider and output buffer inputs
cloadfn fn vss 50f $ divider and output buffer inputs

* the same 200 ps current into one side starts both
istartk 0 kp pwl(0 0 10p 200u 200p 200u 210p 0)
istartf 0 fp pwl(0 0 10p 200u 200p 200u 210p 0)

.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(kp) v(kn) v(fp) v(fn) $forced
tran $step $stop 0 $step
let kicked = v(kp) - v(kn)
let free = v(fp) - v(fn)
wrdata isf.txt kicked free
wrdata nodes.txt $forced
let last = time[length(time)-1]
echo "stop_time = $&last"
rusage time
.endc
.end
