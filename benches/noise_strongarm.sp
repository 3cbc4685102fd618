* klavik noise bench: input-referred noise of the strongarm as the clock turns its tail on, inputs balanced
.include corner.spice

* per run: forcing sources of the instant and analysis settings
.include forces.spice
.include run.spice

vdd vdd 0 {vdd}
vss vss 0 0

* the replica outputs held at their crossing by ideal sources, so the input-referred noise is the
* strongarm's own; the buffers' noise is counted at their edges
vinputp xsampler.inp 0 dc {vinp} ac 1
vinputn xsampler.inn 0 dc {vinn}

vref refsource 0 {vref}
vfb fbsource 0 {vfb}
vfbb fbbsource 0 {vfbb}
rref refsource ref 200
rfb fbsource fb 200
rfbb fbbsource fbb 200

xsampler vdd vss ref fb fbb q qb sampler
xretimeq vdd vss ref q decision retime
xretimeqb vdd vss ref qb decisionb retime

.control
noise v(xsampler.x1,xsampler.x2) vinputp lin 1 $frequency $frequency 1
setplot noise1
let density = inoise_spectrum
echo "input density = $&density"
rusage time
.endc
.end
