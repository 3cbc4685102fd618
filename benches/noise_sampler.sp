* klavik noise bench: sampler node noise with every moving node held at an instant of its edges
.include corner.spice

* per run: forcing sources of the instants and analysis settings
.include forces.spice
.include run.spice

vdd vdd 0 {vdd}
vss vss 0 0

* sources at their levels of the instant, behind their output impedance
vref refsource 0 dc {vref} ac 1
vfb fbsource 0 {vfb}
vfbb fbbsource 0 {vfbb}
rref refsource ref 200
rfb fbsource fb 200
rfbb fbbsource fbb 200

xsampler vdd vss ref fb fbb q qb sampler
xretimeq vdd vss ref q decision retime
xretimeqb vdd vss ref qb decisionb retime
cwdecision decision vss 5f $ logic input and route
cwdecisionb decisionb vss 5f $ logic input and route

.control
foreach point $points
  alterparam point = $point
  reset
  noise v($outputs[$point]) vref dec 10 1e6 1e12 0
  echo "point $point onoise_total = $&onoise_total"
  destroy all
end
rusage time
.endc
.end
