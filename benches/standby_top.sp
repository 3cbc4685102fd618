* klavik standby bench: analog top at the sequencer's standby levels, with the codes of a lock
.include corner.spice

* per run: the top's instance, the logic's levels and the reference, and the analysis settings
.include top.spice
.include drive.spice
.include run.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference through a 50 ohm source, as in the loop bench
rreference reference_source ref 50
cwref ref 0 20f

* serializer input wiring; the serializer runs from its own supply
cwclkp clkp 0 50f
cwclkn clkn 0 50f

.options method=trap klu noinit

.control
set wr_singlescale
set wr_vecnames
op
print i(vsupply) $probes
save i(vsupply) v(ref) $probes
tran $step $stop
wrdata standby.txt i(vsupply) v(ref) $probes
let last = time[length(time)-1]
echo "stop_time = $&last"
rusage time
.endc
.end
