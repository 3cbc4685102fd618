* klavik loop bench: analog top on transistors, logic ports driven from tables
.include corner.spice
.include ../top/coil.spice
.include ../top/divider.spice
.include ../top/analog.spice

* per run: port tables, saved vectors, start state and analysis settings
.include ports.spice
.include saves.spice
.include state.spice
.include run.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vload vdd_load 0 {vdd}

* reference through a 50 ohm source
.include reference.spice
rreference reference_source ref 50
cwref ref 0 20f

.include loop_ports.sp

xtop vdd vss bias_en bias_bypass osc_en buf_en ref div_rst_n div_preset0 div_preset1 div_preset2 div_preset3
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24
+ fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38
+ fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 prop0 prop1 track0
+ track1 track2 track3 track4 track5 track6 track7 track8 track9 track10 track11 track12 track13
+ track14 track15 track16 track17 track18 track19 track20 track21 track22 track23 track24 track25
+ track26 track27 track28 track29 track30 track31 early fb fbb clock_p clock_n
+ klavik_analog coil_ip={restart_coil_p} coil_in={restart_coil_n}

* a 200 ps current kick into one side of the tank starts the symmetric oscillator from its operating point
ikick 0 xtop.tankp pwl(0 0 10p {kick} 200p {kick} 210p 0)

* serializer clock input, a differential pair with 50 ff of wire a side
xserializer_p serializer_dp clock_p serializer_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xserializer_n serializer_dn clock_n serializer_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
rserializer_p vdd_load serializer_dp 600
rserializer_n vdd_load serializer_dn 600
iserializer serializer_tail vss 1m
cwclock_p clock_p 0 50f
cwclock_n clock_n 0 50f

.options method=trap klu

.control
set filetype=binary
if $operating_point
  op
  write op.raw
end
if $transient
  if $restart
    tran $print_step $stop_time $store_from $max_step uic
  else
    tran $print_step $stop_time $store_from $max_step
  end
  let last = time[length(time)-1]
  echo "stop_time = $&last"
  rusage time
  write waves.raw
end
.endc
.end
