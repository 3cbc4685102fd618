* klavik noise bench: sampler edges with the feedback on the reference edge, every node inside the sampler saved
.include corner.spice

* per run: source tables and analysis settings
.include sources.spice
.include run.spice

vdd vdd 0 {vdd}
vss vss 0 0

* sources behind their output impedance
rref refsource ref 200
rfb fbsource fb 200
rfbb fbbsource fbb 200

xsampler vdd vss ref fb fbb q qb sampler
xretimeq vdd vss ref q decision retime
xretimeqb vdd vss ref qb decisionb retime
cwdecision decision vss 5f $ logic input and route
cwdecisionb decisionb vss 5f $ logic input and route

.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(fbb) v(q) v(qb) $saved
tran $step $stop 0 $step
wrdata nodes.txt v(ref) v(fb) v(fbb) v(q) v(qb) $saved
let last = time[length(time)-1]
echo "stop_time = $&last"
rusage time
.endc
.end
