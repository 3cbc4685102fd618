* klavik noise bench: device noise of the oscillator at bias points of its cycle
.include corner.spice
.include ../top/coil.spice

* per run: code levels, forcing sources of the bias points, the bias cell's resistor bodies and analysis settings
.include codes.spice
.include forces.spice
.include bodies.spice
.include run.spice

vdd vdd 0 {vdd}
vss vss 0 0

xbias vdd vss vdd vss vbn vbnd vbnb vvar bias
xo op on vdd vss vbn vvar
+ oband0 oband1 oband2 oband3 oband4 ofine0 ofine1 ofine2 ofine3 ofine4 ofine5 ofine6 ofine7 ofine8
+ ofine9 ofine10 ofine11 ofine12 ofine13 ofine14 ofine15 ofine16 ofine17 ofine18 ofine19 ofine20
+ ofine21 ofine22 ofine23 ofine24 ofine25 ofine26 ofine27 ofine28 ofine29 ofine30 ofine31 ofine32
+ ofine33 ofine34 ofine35 ofine36 ofine37 ofine38 ofine39 ofine40 ofine41 ofine42 ofine43 ofine44
+ ofine45 ofine46 ofine47 ofine48 ofine49 ofine50 ofine51 ofine52 ofine53 ofine54 ofine55 ofine56
+ ofine57 ofine58 ofine59 ofine60 ofine61 ofine62 ofine63 oprop0 oprop1 otrack0 otrack1 otrack2
+ otrack3 otrack4 otrack5 otrack6 otrack7 otrack8 otrack9 otrack10 otrack11 otrack12 otrack13
+ otrack14 otrack15 otrack16 otrack17 otrack18 otrack19 otrack20 otrack21 otrack22 otrack23 otrack24
+ otrack25 otrack26 otrack27 otrack28 otrack29 otrack30 otrack31
+ osc
cloadp op vss 50f $ divider and output buffer inputs
cloadn on vss 50f $ divider and output buffer inputs

* the coil through blocking capacitors, so the forced tank voltages have no dc path through it
xcoil coilp coiln vdd coil
cblockp op coilp 1
cblockn on coiln 1
rholdp coilp vdd 1e12
rholdn coiln vdd 1e12

* test currents across the tank and into the tail, for the input-referred noise
itank on op dc 0 ac 1
itail vss xo.tail dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach point $points
  alterparam point = $point
  reset
  op
  wrdata op_{$point}.txt $forced
  destroy all
  noise v(op,on) itank lin 1 $carrier $carrier 1
  setplot noise1
  wrdata tank_{$point}.txt all
  destroy all
  noise v(op,on) itank dec 1 $low $high 1
  setplot noise1
  wrdata tank_low_{$point}.txt all
  destroy all
  noise v(xo.tail) itail lin 1 $carrier $carrier 1
  setplot noise1
  wrdata tail_{$point}.txt all
  destroy all
  noise v(xo.tail) itail dec 1 $low $high 1
  setplot noise1
  wrdata tail_low_{$point}.txt all
  destroy all
  noise v(xo.tail) itail dec $spectrum_points $spectrum_low $spectrum_high 1
  setplot noise1
  wrdata tail_spectrum_{$point}.txt all
  destroy all
end
rusage time
.endc
.end
