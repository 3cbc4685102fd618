* klavik loop bench: settling run, stand-in oscillator and divider, detector on transistors, logic
.include corner.spice
.include ../top/analog.spice
.include standin/osc.spice
.include standin/divider.spice

* per run: stand-in fit, analysis settings, reference and logic reset
.include fit.spice
.include run.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference through a 50 ohm source
.include reference.spice
rreference reference_source ref 50
cwref ref 0 20f
vlogic_reset logic_rst_n 0 pwl(0 0 {reset_release} 0 {reset_release+50p} {vdd})

.include loop_ports.sp
.include loop_logic.sp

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
xdivider vdd vss frequency div_rst_n div_preset0 div_preset1 div_preset2 div_preset3 fb fbb divider_standin
+ rise_sharpness={rise_sharpness} fall_sharpness={fall_sharpness} fbb_advance={fbb_advance}
xdetector vdd vss ref fb fbb early klavik_detector

* the stand-ins leave the enables unloaded
cwbias_en bias_en vss 2f
cwbias_bypass bias_bypass vss 2f
cwosc_en osc_en vss 2f
cwbuf_en buf_en vss 2f

.save v(ref) v(fb) v(early) v(fine_count) v(prop_count) v(track_count) v(band_code) v(gear) v(handoff) v(lock)
.save v(state0) v(state1) v(state2) v(state3) v(state4) v(phase) v(frequency)

* the stand-ins integrate their phase in code models, so the step is bounded by the detector's edges
.options method=trap trtol=1 reltol=1e-4

.control
set filetype=binary
tran $print_step $stop_time 0 $max_step
let last = time[length(time)-1]
echo "stop_time = $&last"
rusage time
write waves.raw
.endc
.end
