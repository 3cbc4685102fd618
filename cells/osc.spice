.subckt osc outp outn vdd vss vbn vvar band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61
+ fine62 fine63 prop0 prop1 track0 track1 track2 track3 track4 track5 track6 track7 track8 track9
+ track10 track11 track12 track13 track14 track15 track16 track17 track18 track19 track20 track21
+ track22 track23 track24 track25 track26 track27 track28 track29 track30 track31

* core
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=138 l=0.15 nf=46 ad=20.01 as=20.88 pd=151.3 ps=157.9 $ start-up margin above 2 at ss_hot in the lowest band
XM2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=138 l=0.15 nf=46 ad=20.01 as=20.88 pd=151.3 ps=157.9 $ start-up margin above 2 at ss_hot in the lowest band
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=72 ad=41.76 as=42.92 pd=308.9 ps=317.5 $ 72 bias references, the tail at band 31; each coarse bit adds its own segment

* fixed capacitance
XMBP vbias outp vbias vss sky130_fd_pr__nfet_01v8 w=576 l=0.3 nf=160 ad=83.5 as=83.5 pd=616 ps=616 $ most of the tank capacitance, kept off the mim spread; sized on the extracted tank
XMBN vbias outn vbias vss sky130_fd_pr__nfet_01v8 w=576 l=0.3 nf=160 ad=83.5 as=83.5 pd=616 ps=616 $ most of the tank capacitance, kept off the mim spread; sized on the extracted tank

* switch and base bias
XRL1 vdd vbias vss sky130_fd_pr__res_high_po_0p35 l=30.5 $ upper leg, 40 ua for a 20 ns recovery
XRL2 vbias vss vss sky130_fd_pr__res_high_po_0p35 l=16.4 $ lower leg, vbias at 0.35 vdd
XCBIASA vbias vss sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ returns the second harmonic of the base capacitance
XCBIASB vbias vss sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ a further part of the same capacitor
XCVARA vvar vss sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29 $ absorbs the charge kicks of the banks
XCVARB vvar vss sky130_fd_pr__cap_mim_m3_1 w=27.29 l=27.29 $ a further part of the same capacitor

* coarse bank and its tail segments
XB0 outp outn vdd vss vbias tail vbn band0 osc_coarse_bit n=1
XB1 outp outn vdd vss vbias tail vbn band1 osc_coarse_bit n=2
XB2 outp outn vdd vss vbias tail vbn band2 osc_coarse_bit n=4
XB3 outp outn vdd vss vbias tail vbn band3 osc_coarse_bit n=8
XB4A outp outn vdd vss vbias tail vbn band4 osc_coarse_bit n=8 $ the upper bit drawn as two halves under the mim's 30 um limit
XB4B outp outn vdd vss vbias tail vbn band4 osc_coarse_bit n=8 $ the upper bit drawn as two halves under the mim's 30 um limit

* fine and proportional banks
XCFPA outp gfp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ coupling, twenty times the bank node so the steps stay even
XCFPB outp gfp sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ a further part of the same capacitor
XCFNA outn gfn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ coupling, twenty times the bank node so the steps stay even
XCFNB outn gfn sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ a further part of the same capacitor
XRFP0 gfp gfp1 vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XRFP1 gfp1 gfp2 vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XRFP2 gfp2 gfp3 vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XRFP3 gfp3 vvar vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XRFN0 gfn gfn1 vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XRFN1 gfn1 gfn2 vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XRFN2 gfn2 gfn3 vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XRFN3 gfn3 vvar vss sky130_fd_pr__res_high_po_0p35 l=17 $ a quarter of the bias, q above 100 on the bank node
XF0 gfp gfn vdd vss fine0 osc_fine_unit
XF1 gfp gfn vdd vss fine1 osc_fine_unit
XF2 gfp gfn vdd vss fine2 osc_fine_unit
XF3 gfp gfn vdd vss fine3 osc_fine_unit
XF4 gfp gfn vdd vss fine4 osc_fine_unit
XF5 gfp gfn vdd vss fine5 osc_fine_unit
XF6 gfp gfn vdd vss fine6 osc_fine_unit
XF7 gfp gfn vdd vss fine7 osc_fine_unit
XF8 gfp gfn vdd vss fine8 osc_fine_unit
XF9 gfp gfn vdd vss fine9 osc_fine_unit
XF10 gfp gfn vdd vss fine10 osc_fine_unit
XF11 gfp gfn vdd vss fine11 osc_fine_unit
XF12 gfp gfn vdd vss fine12 osc_fine_unit
XF13 gfp gfn vdd vss fine13 osc_fine_unit
XF14 gfp gfn vdd vss fine14 osc_fine_unit
XF15 gfp gfn vdd vss fine15 osc_fine_unit
XF16 gfp gfn vdd vss fine16 osc_fine_unit
XF17 gfp gfn vdd vss fine17 osc_fine_unit
XF18 gfp gfn vdd vss fine18 osc_fine_unit
XF19 gfp gfn vdd vss fine19 osc_fine_unit
XF20 gfp gfn vdd vss fine20 osc_fine_unit
XF21 gfp gfn vdd vss fine21 osc_fine_unit
XF22 gfp gfn vdd vss fine22 osc_fine_unit
XF23 gfp gfn vdd vss fine23 osc_fine_unit
XF24 gfp gfn vdd vss fine24 osc_fine_unit
XF25 gfp gfn vdd vss fine25 osc_fine_unit
XF26 gfp gfn vdd vss fine26 osc_fine_unit
XF27 gfp gfn vdd vss fine27 osc_fine_unit
XF28 gfp gfn vdd vss fine28 osc_fine_unit
XF29 gfp gfn vdd vss fine29 osc_fine_unit
XF30 gfp gfn vdd vss fine30 osc_fine_unit
XF31 gfp gfn vdd vss fine31 osc_fine_unit
XF32 gfp gfn vdd vss fine32 osc_fine_unit
XF33 gfp gfn vdd vss fine33 osc_fine_unit
XF34 gfp gfn vdd vss fine34 osc_fine_unit
XF35 gfp gfn vdd vss fine35 osc_fine_unit
XF36 gfp gfn vdd vss fine36 osc_fine_unit
XF37 gfp gfn vdd vss fine37 osc_fine_unit
XF38 gfp gfn vdd vss fine38 osc_fine_unit
XF39 gfp gfn vdd vss fine39 osc_fine_unit
XF40 gfp gfn vdd vss fine40 osc_fine_unit
XF41 gfp gfn vdd vss fine41 osc_fine_unit
XF42 gfp gfn vdd vss fine42 osc_fine_unit
XF43 gfp gfn vdd vss fine43 osc_fine_unit
XF44 gfp gfn vdd vss fine44 osc_fine_unit
XF45 gfp gfn vdd vss fine45 osc_fine_unit
XF46 gfp gfn vdd vss fine46 osc_fine_unit
XF47 gfp gfn vdd vss fine47 osc_fine_unit
XF48 gfp gfn vdd vss fine48 osc_fine_unit
XF49 gfp gfn vdd vss fine49 osc_fine_unit
XF50 gfp gfn vdd vss fine50 osc_fine_unit
XF51 gfp gfn vdd vss fine51 osc_fine_unit
XF52 gfp gfn vdd vss fine52 osc_fine_unit
XF53 gfp gfn vdd vss fine53 osc_fine_unit
XF54 gfp gfn vdd vss fine54 osc_fine_unit
XF55 gfp gfn vdd vss fine55 osc_fine_unit
XF56 gfp gfn vdd vss fine56 osc_fine_unit
XF57 gfp gfn vdd vss fine57 osc_fine_unit
XF58 gfp gfn vdd vss fine58 osc_fine_unit
XF59 gfp gfn vdd vss fine59 osc_fine_unit
XF60 gfp gfn vdd vss fine60 osc_fine_unit
XF61 gfp gfn vdd vss fine61 osc_fine_unit
XF62 gfp gfn vdd vss fine62 osc_fine_unit
XF63 gfp gfn vdd vss fine63 osc_fine_unit
XP0 gfp gfn vdd vss prop0 osc_prop_unit
XP1 gfp gfn vdd vss prop1 osc_prop_unit

* tracking bank
XCTPA outp gtp sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ coupling, ten times the bank node so the steps stay even
XCTPB outp gtp sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ a further part of the same capacitor
XCTPC outp gtp sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ a further part of the same capacitor
XCTPD outp gtp sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ a further part of the same capacitor
XCTNA outn gtn sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ coupling, ten times the bank node so the steps stay even
XCTNB outn gtn sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ a further part of the same capacitor
XCTNC outn gtn sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ a further part of the same capacitor
XCTND outn gtn sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ a further part of the same capacitor
XRTP0 gtp gtp1 vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XRTP1 gtp1 gtp2 vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XRTP2 gtp2 gtp3 vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XRTP3 gtp3 vvar vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XRTN0 gtn gtn1 vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XRTN1 gtn1 gtn2 vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XRTN2 gtn2 gtn3 vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XRTN3 gtn3 vvar vss sky130_fd_pr__res_high_po_0p35 l=5 $ a quarter of the bias, q above 100 on the bank node
XT0 gtp gtn vdd vss track0 osc_track_unit
XT1 gtp gtn vdd vss track1 osc_track_unit
XT2 gtp gtn vdd vss track2 osc_track_unit
XT3 gtp gtn vdd vss track3 osc_track_unit
XT4 gtp gtn vdd vss track4 osc_track_unit
XT5 gtp gtn vdd vss track5 osc_track_unit
XT6 gtp gtn vdd vss track6 osc_track_unit
XT7 gtp gtn vdd vss track7 osc_track_unit
XT8 gtp gtn vdd vss track8 osc_track_unit
XT9 gtp gtn vdd vss track9 osc_track_unit
XT10 gtp gtn vdd vss track10 osc_track_unit
XT11 gtp gtn vdd vss track11 osc_track_unit
XT12 gtp gtn vdd vss track12 osc_track_unit
XT13 gtp gtn vdd vss track13 osc_track_unit
XT14 gtp gtn vdd vss track14 osc_track_unit
XT15 gtp gtn vdd vss track15 osc_track_unit
XT16 gtp gtn vdd vss track16 osc_track_unit
XT17 gtp gtn vdd vss track17 osc_track_unit
XT18 gtp gtn vdd vss track18 osc_track_unit
XT19 gtp gtn vdd vss track19 osc_track_unit
XT20 gtp gtn vdd vss track20 osc_track_unit
XT21 gtp gtn vdd vss track21 osc_track_unit
XT22 gtp gtn vdd vss track22 osc_track_unit
XT23 gtp gtn vdd vss track23 osc_track_unit
XT24 gtp gtn vdd vss track24 osc_track_unit
XT25 gtp gtn vdd vss track25 osc_track_unit
XT26 gtp gtn vdd vss track26 osc_track_unit
XT27 gtp gtn vdd vss track27 osc_track_unit
XT28 gtp gtn vdd vss track28 osc_track_unit
XT29 gtp gtn vdd vss track29 osc_track_unit
XT30 gtp gtn vdd vss track30 osc_track_unit
XT31 gtp gtn vdd vss track31 osc_track_unit

.ends osc
