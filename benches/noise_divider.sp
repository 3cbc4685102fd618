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

* the sampler's replica buffers and the detector's route, as on the analog top
xloadfb vdd 0 fb loadfb sampler_buffer
xloadfbb vdd 0 fbb loadfbb sampler_buffer
cloadfb loadfb 0 40f
cloadfbb loadfbb 0 40f
cwloadfb fb 0 8f
cwloadfbb fbb 0 8f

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
