* klavik loop bench: threshold run, divider and detector on transistors clocked from the stand-in oscillator
.include corner.spice
.include ../top/divider.spice
.include ../top/analog.spice
.include standin/osc.spice

* per run: stand-in fit, tank wave, analysis settings, port levels and reference
.include fit.spice
.include run.spice
.include ports.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference through a 50 ohm source
.include reference.spice
rreference reference_source ref 50
cwref ref 0 20f

.include loop_ports.sp

xosc frequency phase vdd vss band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21
+ fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35
+ fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49
+ fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ prop0 prop1 track0 track1 track2 track3 track4 track5 track6 track7 track8 track9 track10 track11
+ track12 track13 track14 track15 track16 track17 track18 track19 track20 track21 track22 track23
+ track24 track25 track26 track27 track28 track29 track30 track31 osc_standin
+ f_preset={f_preset} band_preset={band_preset} fine_preset={fine_preset} track_preset={track_preset}
+ band_step={band_step} fine_step={fine_step} prop_step={prop_step} track_step={track_step}

* tank wave with the swing and common mode of the analog top at this corner
btankp tankp vss v={tank_common}+{tank_swing}*sin(2*pi*v(phase,vss))
btankn tankn vss v={tank_common}-{tank_swing}*sin(2*pi*v(phase,vss))

xbias vdd vss bias_en bias_bypass vbn_osc vbn_div vbn_buf vvar bias
xdivider vdd vss tankp tankn vbn_div div_rst_n div_preset0 div_preset1 div_preset2 div_preset3 fb fbb divider
xdetector vdd vss ref fb fbb early klavik_detector

* the stand-in leaves these enables unloaded
cwosc_en osc_en vss 2f
cwbuf_en buf_en vss 2f

.save v(ref) v(fb) v(fbb) v(early) v(phase) v(tankp) v(tankn) v(vbn_div)

.options method=trap klu

.control
set filetype=binary
tran $print_step $stop_time 0 $max_step
let last = time[length(time)-1]
echo "stop_time = $&last"
rusage time
write waves.raw
.endc
.end
