* klavik noise bench: divider node noise with every moving node held at an instant of a feedback edge
.include corner.spice
.include ../top/divider.spice

* per run: forcing sources of the instants and analysis settings
.include forces.spice
.include run.spice

vdd vdd 0 {vdd}
vdivider vddd 0 {vdd}
xbias vdd 0 vdd 0 vbo vbn vbb vvar bias

* the clock sources at their centre, each behind the tank's impedance, and the logic's levels
vclockp clockp_source 0 dc {vdd} ac 1
vclockn clockn_source 0 {vdd}
rclockp clockp_source ckp 150
rclockn clockn_source ckn 150
vreset reset_source 0 {vdd}
rreset reset_source rst_n 500
vpreset preset_source 0 0
rpreset0 preset_source preset0 500
rpreset1 preset_source preset1 500
rpreset2 preset_source preset2 500
rpreset3 preset_source preset3 500

xdivider vddd 0 ckp ckn vbn rst_n preset0 preset1 preset2 preset3 fb fbb divider

* inputs of the sampler's replica buffers
xloadfbp loadfb fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadfbn loadfb fb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfbbp loadfbb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadfbbn loadfbb fbb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
foreach point $points
  alterparam point = $point
  reset
  op
  noise v($outputs[$point]) vclockp dec 10 1e6 1e12 0
  echo "point $point onoise_total = $&onoise_total"
  destroy all
end
rusage time
.endc
.end
