* logic outputs through the 1 kohm source resistance of a standard cell
rbias_en bias_en_drive bias_en 1k
rbias_bypass bias_bypass_drive bias_bypass 1k
rosc_en osc_en_drive osc_en 1k
rbuf_en buf_en_drive buf_en 1k
rdiv_rst_n div_rst_n_drive div_rst_n 1k
rdiv_preset0 div_preset0_drive div_preset0 1k
rdiv_preset1 div_preset1_drive div_preset1 1k
rdiv_preset2 div_preset2_drive div_preset2 1k
rdiv_preset3 div_preset3_drive div_preset3 1k
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
rband3 band3_drive band3 1k
rband4 band4_drive band4 1k
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
rfine3 fine3_drive fine3 1k
rfine4 fine4_drive fine4 1k
rfine5 fine5_drive fine5 1k
rfine6 fine6_drive fine6 1k
rfine7 fine7_drive fine7 1k
rfine8 fine8_drive fine8 1k
rfine9 fine9_drive fine9 1k
rfine10 fine10_drive fine10 1k
rfine11 fine11_drive fine11 1k
rfine12 fine12_drive fine12 1k
rfine13 fine13_drive fine13 1k
rfine14 fine14_drive fine14 1k
rfine15 fine15_drive fine15 1k
rfine16 fine16_drive fine16 1k
rfine17 fine17_drive fine17 1k
rfine18 fine18_drive fine18 1k
rfine19 fine19_drive fine19 1k
rfine20 fine20_drive fine20 1k
rfine21 fine21_drive fine21 1k
rfine22 fine22_drive fine22 1k
rfine23 fine23_drive fine23 1k
rfine24 fine24_drive fine24 1k
rfine25 fine25_drive fine25 1k
rfine26 fine26_drive fine26 1k
rfine27 fine27_drive fine27 1k
rfine28 fine28_drive fine28 1k
rfine29 fine29_drive fine29 1k
rfine30 fine30_drive fine30 1k
rfine31 fine31_drive fine31 1k
rfine32 fine32_drive fine32 1k
rfine33 fine33_drive fine33 1k
rfine34 fine34_drive fine34 1k
rfine35 fine35_drive fine35 1k
rfine36 fine36_drive fine36 1k
rfine37 fine37_drive fine37 1k
rfine38 fine38_drive fine38 1k
rfine39 fine39_drive fine39 1k
rfine40 fine40_drive fine40 1k
rfine41 fine41_drive fine41 1k
rfine42 fine42_drive fine42 1k
rfine43 fine43_drive fine43 1k
rfine44 fine44_drive fine44 1k
rfine45 fine45_drive fine45 1k
rfine46 fine46_drive fine46 1k
rfine47 fine47_drive fine47 1k
rfine48 fine48_drive fine48 1k
rfine49 fine49_drive fine49 1k
rfine50 fine50_drive fine50 1k
rfine51 fine51_drive fine51 1k
rfine52 fine52_drive fine52 1k
rfine53 fine53_drive fine53 1k
rfine54 fine54_drive fine54 1k
rfine55 fine55_drive fine55 1k
rfine56 fine56_drive fine56 1k
rfine57 fine57_drive fine57 1k
rfine58 fine58_drive fine58 1k
rfine59 fine59_drive fine59 1k
rfine60 fine60_drive fine60 1k
rfine61 fine61_drive fine61 1k
rfine62 fine62_drive fine62 1k
rfine63 fine63_drive fine63 1k
rprop0 prop0_drive prop0 1k
rprop1 prop1_drive prop1 1k
rtrack0 track0_drive track0 1k
rtrack1 track1_drive track1 1k
rtrack2 track2_drive track2 1k
rtrack3 track3_drive track3 1k
rtrack4 track4_drive track4 1k
rtrack5 track5_drive track5 1k
rtrack6 track6_drive track6 1k
rtrack7 track7_drive track7 1k
rtrack8 track8_drive track8 1k
rtrack9 track9_drive track9 1k
rtrack10 track10_drive track10 1k
rtrack11 track11_drive track11 1k
rtrack12 track12_drive track12 1k
rtrack13 track13_drive track13 1k
rtrack14 track14_drive track14 1k
rtrack15 track15_drive track15 1k
rtrack16 track16_drive track16 1k
rtrack17 track17_drive track17 1k
rtrack18 track18_drive track18 1k
rtrack19 track19_drive track19 1k
rtrack20 track20_drive track20 1k
rtrack21 track21_drive track21 1k
rtrack22 track22_drive track22 1k
rtrack23 track23_drive track23 1k
rtrack24 track24_drive track24 1k
rtrack25 track25_drive track25 1k
rtrack26 track26_drive track26 1k
rtrack27 track27_drive track27 1k
rtrack28 track28_drive track28 1k
rtrack29 track29_drive track29 1k
rtrack30 track30_drive track30 1k
rtrack31 track31_drive track31 1k
