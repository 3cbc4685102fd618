* behavioural oscillator for the loop benches, never used in cells/ or top/
* its frequency is linear in each group's count around the presets, with the steps and signs the sweep measured,
* and it gives its frequency in GHz and its phase in cycles, which the stand-in divider counts
.subckt osc_standin frequency phase vdd vss band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+ fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32
+ fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60
+ fine61 fine62 fine63 prop0 prop1 track0 track1 track2 track3 track4 track5 track6 track7 track8
+ track9 track10 track11 track12 track13 track14 track15 track16 track17 track18 track19 track20
+ track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31
+ f_preset=3.2e9 band_preset=16 fine_preset=32 track_preset=16 band_step=13e6 fine_step=0.4e6 prop_step=0.06e6
+ track_step=5e6

* counts of each group, the bits normalised to the supply
bband band vss v=(
+   v(band0,vss)+2*v(band1,vss)+4*v(band2,vss)+8*v(band3,vss)+16*v(band4,vss)
+   )/v(vdd,vss)
bfine fine vss v=(
+   v(fine0,vss)+v(fine1,vss)+v(fine2,vss)+v(fine3,vss)+v(fine4,vss)+v(fine5,vss)+v(fine6,vss)+v(fine7,vss)+
+   v(fine8,vss)+v(fine9,vss)+v(fine10,vss)+v(fine11,vss)+v(fine12,vss)+v(fine13,vss)+v(fine14,vss)+v(fine15,vss)+
+   v(fine16,vss)+v(fine17,vss)+v(fine18,vss)+v(fine19,vss)+v(fine20,vss)+v(fine21,vss)+v(fine22,vss)+v(fine23,vss)+
+   v(fine24,vss)+v(fine25,vss)+v(fine26,vss)+v(fine27,vss)+v(fine28,vss)+v(fine29,vss)+v(fine30,vss)+v(fine31,vss)+
+   v(fine32,vss)+v(fine33,vss)+v(fine34,vss)+v(fine35,vss)+v(fine36,vss)+v(fine37,vss)+v(fine38,vss)+v(fine39,vss)+
+   v(fine40,vss)+v(fine41,vss)+v(fine42,vss)+v(fine43,vss)+v(fine44,vss)+v(fine45,vss)+v(fine46,vss)+v(fine47,vss)+
+   v(fine48,vss)+v(fine49,vss)+v(fine50,vss)+v(fine51,vss)+v(fine52,vss)+v(fine53,vss)+v(fine54,vss)+v(fine55,vss)+
+   v(fine56,vss)+v(fine57,vss)+v(fine58,vss)+v(fine59,vss)+v(fine60,vss)+v(fine61,vss)+v(fine62,vss)+v(fine63,vss)
+   )/v(vdd,vss)
bprop prop vss v=(v(prop0,vss)+v(prop1,vss))/v(vdd,vss)
btrack track vss v=(
+   v(track0,vss)+v(track1,vss)+v(track2,vss)+v(track3,vss)+v(track4,vss)+v(track5,vss)+v(track6,vss)+v(track7,vss)+
+   v(track8,vss)+v(track9,vss)+v(track10,vss)+v(track11,vss)+v(track12,vss)+v(track13,vss)+v(track14,vss)+v(track15,vss)+
+   v(track16,vss)+v(track17,vss)+v(track18,vss)+v(track19,vss)+v(track20,vss)+v(track21,vss)+v(track22,vss)+v(track23,vss)+
+   v(track24,vss)+v(track25,vss)+v(track26,vss)+v(track27,vss)+v(track28,vss)+v(track29,vss)+v(track30,vss)+v(track31,vss)
+   )/v(vdd,vss)

* frequency in GHz, the proportional group centred on its one-unit rest
bfrequency frequency vss v={1e-9*(f_preset+band_step*(v(band,vss)-band_preset)+fine_step*(v(fine,vss)-fine_preset)
+ +prop_step*(v(prop,vss)-1)+track_step*(v(track,vss)-track_preset))}

* phase in cycles
aphase %vd(frequency vss) %vd(phase vss) phase_integrator
.model phase_integrator int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)
.ends osc_standin
