* logic through d_cosim, its inputs sampled at half the supply
aclock [ref logic_rst_n early fb] [d_clk d_rst_n d_early d_fb] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
actrl [d_fb d_early d_rst_n d_clk] [d_bias_bypass d_state4 d_state3 d_state2 d_state1 d_state0 d_pslverr
+ d_prdata31 d_prdata30 d_prdata29 d_prdata28 d_prdata27 d_prdata26 d_prdata25 d_prdata24 d_prdata23
+ d_prdata22 d_prdata21 d_prdata20 d_prdata19 d_prdata18 d_prdata17 d_prdata16 d_prdata15 d_prdata14
+ d_prdata13 d_prdata12 d_prdata11 d_prdata10 d_prdata9 d_prdata8 d_prdata7 d_prdata6 d_prdata5 d_prdata4
+ d_prdata3 d_prdata2 d_prdata1 d_prdata0 d_div_preset3 d_div_preset2 d_div_preset1 d_div_preset0 d_div_rst_n
+ d_buf_en d_osc_en d_bias_en d_lock d_handoff d_gear d_track31 d_track30 d_track29 d_track28 d_track27
+ d_track26 d_track25 d_track24 d_track23 d_track22 d_track21 d_track20 d_track19 d_track18 d_track17
+ d_track16 d_track15 d_track14 d_track13 d_track12 d_track11 d_track10 d_track9 d_track8 d_track7 d_track6
+ d_track5 d_track4 d_track3 d_track2 d_track1 d_track0 d_prop1 d_prop0 d_fine63 d_fine62 d_fine61 d_fine60
+ d_fine59 d_fine58 d_fine57 d_fine56 d_fine55 d_fine54 d_fine53 d_fine52 d_fine51 d_fine50 d_fine49 d_fine48
+ d_fine47 d_fine46 d_fine45 d_fine44 d_fine43 d_fine42 d_fine41 d_fine40 d_fine39 d_fine38 d_fine37 d_fine36
+ d_fine35 d_fine34 d_fine33 d_fine32 d_fine31 d_fine30 d_fine29 d_fine28 d_fine27 d_fine26 d_fine25 d_fine24
+ d_fine23 d_fine22 d_fine21 d_fine20 d_fine19 d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12
+ d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_band4
+ d_band3 d_band2 d_band1 d_band0] null klavik_ctrl
.model klavik_ctrl d_cosim simulation="ivlng" sim_args=["klavik_ctrl.vvp"] delay=10e-12

* outputs with the 50 ps edges of a standard cell, through loop_ports.sp to the analog ports
aports [d_bias_en d_bias_bypass d_osc_en d_buf_en d_div_rst_n d_div_preset0 d_div_preset1 d_div_preset2
+ d_div_preset3 d_band0 d_band1 d_band2 d_band3 d_band4 d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5
+ d_fine6 d_fine7 d_fine8 d_fine9 d_fine10 d_fine11 d_fine12 d_fine13 d_fine14 d_fine15 d_fine16 d_fine17
+ d_fine18 d_fine19 d_fine20 d_fine21 d_fine22 d_fine23 d_fine24 d_fine25 d_fine26 d_fine27 d_fine28 d_fine29
+ d_fine30 d_fine31 d_fine32 d_fine33 d_fine34 d_fine35 d_fine36 d_fine37 d_fine38 d_fine39 d_fine40 d_fine41
+ d_fine42 d_fine43 d_fine44 d_fine45 d_fine46 d_fine47 d_fine48 d_fine49 d_fine50 d_fine51 d_fine52 d_fine53
+ d_fine54 d_fine55 d_fine56 d_fine57 d_fine58 d_fine59 d_fine60 d_fine61 d_fine62 d_fine63 d_prop0 d_prop1
+ d_track0 d_track1 d_track2 d_track3 d_track4 d_track5 d_track6 d_track7 d_track8 d_track9 d_track10
+ d_track11 d_track12 d_track13 d_track14 d_track15 d_track16 d_track17 d_track18 d_track19 d_track20
+ d_track21 d_track22 d_track23 d_track24 d_track25 d_track26 d_track27 d_track28 d_track29 d_track30
+ d_track31] [bias_en_drive bias_bypass_drive osc_en_drive buf_en_drive div_rst_n_drive div_preset0_drive
+ div_preset1_drive div_preset2_drive div_preset3_drive band0_drive band1_drive band2_drive band3_drive
+ band4_drive fine0_drive fine1_drive fine2_drive fine3_drive fine4_drive fine5_drive fine6_drive fine7_drive
+ fine8_drive fine9_drive fine10_drive fine11_drive fine12_drive fine13_drive fine14_drive fine15_drive
+ fine16_drive fine17_drive fine18_drive fine19_drive fine20_drive fine21_drive fine22_drive fine23_drive
+ fine24_drive fine25_drive fine26_drive fine27_drive fine28_drive fine29_drive fine30_drive fine31_drive
+ fine32_drive fine33_drive fine34_drive fine35_drive fine36_drive fine37_drive fine38_drive fine39_drive
+ fine40_drive fine41_drive fine42_drive fine43_drive fine44_drive fine45_drive fine46_drive fine47_drive
+ fine48_drive fine49_drive fine50_drive fine51_drive fine52_drive fine53_drive fine54_drive fine55_drive
+ fine56_drive fine57_drive fine58_drive fine59_drive fine60_drive fine61_drive fine62_drive fine63_drive
+ prop0_drive prop1_drive track0_drive track1_drive track2_drive track3_drive track4_drive track5_drive
+ track6_drive track7_drive track8_drive track9_drive track10_drive track11_drive track12_drive track13_drive
+ track14_drive track15_drive track16_drive track17_drive track18_drive track19_drive track20_drive
+ track21_drive track22_drive track23_drive track24_drive track25_drive track26_drive track27_drive
+ track28_drive track29_drive track30_drive track31_drive] logic_output
aprobes [d_gear d_handoff d_lock d_state0 d_state1 d_state2 d_state3 d_state4] [gear handoff lock state0
+ state1 state2 state3 state4] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=50e-12 t_fall=50e-12)

* code probes in units, read at the analog ports
bfine_count fine_count 0 v=(v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)+
+ v(fine8)+v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)+
+ v(fine16)+v(fine17)+v(fine18)+v(fine19)+v(fine20)+v(fine21)+v(fine22)+v(fine23)+
+ v(fine24)+v(fine25)+v(fine26)+v(fine27)+v(fine28)+v(fine29)+v(fine30)+v(fine31)+
+ v(fine32)+v(fine33)+v(fine34)+v(fine35)+v(fine36)+v(fine37)+v(fine38)+v(fine39)+
+ v(fine40)+v(fine41)+v(fine42)+v(fine43)+v(fine44)+v(fine45)+v(fine46)+v(fine47)+
+ v(fine48)+v(fine49)+v(fine50)+v(fine51)+v(fine52)+v(fine53)+v(fine54)+v(fine55)+
+ v(fine56)+v(fine57)+v(fine58)+v(fine59)+v(fine60)+v(fine61)+v(fine62)+v(fine63))/{vdd}
bprop_count prop_count 0 v=(v(prop0)+v(prop1))/{vdd}
btrack_count track_count 0 v=(v(track0)+v(track1)+v(track2)+v(track3)+v(track4)+v(track5)+v(track6)+v(track7)+
+ v(track8)+v(track9)+v(track10)+v(track11)+v(track12)+v(track13)+v(track14)+v(track15)+
+ v(track16)+v(track17)+v(track18)+v(track19)+v(track20)+v(track21)+v(track22)+v(track23)+
+ v(track24)+v(track25)+v(track26)+v(track27)+v(track28)+v(track29)+v(track30)+v(track31))/{vdd}
bband_code band_code 0 v=(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4))/{vdd}
