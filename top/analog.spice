.subckt klavik_analog vdd vss bias_en bias_bypass osc_en buf_en ref div_rst_n div_preset0 div_preset1
+ div_preset2 div_preset3 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34
+ fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48
+ fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62
+ fine63 prop0 prop1 track0 track1 track2 track3 track4 track5 track6 track7 track8 track9 track10
+ track11 track12 track13 track14 track15 track16 track17 track18 track19 track20 track21 track22
+ track23 track24 track25 track26 track27 track28 track29 track30 track31 early fb fbb clkp clkn
+ coil_ip=0 coil_in=0

xbias vdd vss bias_en bias_bypass vbn_osc vbn_div vbn_buf vvar bias
xcoil tankp tankn vdd coil ip={coil_ip} in={coil_in}
xosc tankp tankn vdd vss vbn_osc vvar band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+ fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32
+ fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60
+ fine61 fine62 fine63 prop0 prop1 track0 track1 track2 track3 track4 track5 track6 track7 track8
+ track9 track10 track11 track12 track13 track14 track15 track16 track17 track18 track19 track20
+ track21 track22 track23 track24 track25 track26 track27 track28 track29 track30 track31 osc
xdivider vdd vss tankp tankn vbn_div div_rst_n div_preset0 div_preset1 div_preset2 div_preset3 fb fbb divider
xdetector vdd vss ref fb fbb early klavik_detector
xoutbuf vdd vss tankp tankn vbn_buf buf_en clkp clkn outbuf

* wire estimates between blocks
cwtankp tankp vss 10f
cwtankn tankn vss 10f
* osc_en has no input on the cells yet, the bias enable stops the tail
cwosc_en osc_en vss 2f
.ends klavik_analog

.subckt klavik_detector vdd vss ref fb fbb early
xsampler vdd vss ref fb fbb decision decisionb sampler
xretime vdd vss ref decision early retime

* wire estimates
cwfb fb vss 8f
cwfbb fbb vss 8f
cwdecision decision vss 3f
cwearly early vss 5f
.ends klavik_detector
