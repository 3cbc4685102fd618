* klavik divider bench: first feedback edges after a reset release, one release for each preset
.include corner.spice
.include ../top/divider.spice

* per run: reset and preset tables, clock and analysis settings
.include releases.spice
.include run.spice

vdd vdd 0 {vdd}
vdivider vddd 0 {vdd}
xbias vdd 0 vdd 0 vbo vbn vbb vvar bias

* differential sine around vdd, as the centre-tapped tank gives, through the tank's impedance
vclockp clockp_source 0 sin({vdd} {swing} {frequency} 0 0 0)
vclockn clockn_source 0 sin({vdd} {swing} {frequency} 0 0 180)
rclockp clockp_source ckp 150
rclockn clockn_source ckn 150

* reset and presets from the logic's output register, 50 ps edges through 500 ohm
rreset reset_source rst_n 500
rpreset0 preset0_source preset0 500
rpreset1 preset1_source preset1 500
rpreset2 preset2_source preset2 500
rpreset3 preset3_source preset3 500

xdivider vddd 0 ckp ckn vbn rst_n preset0 preset1 preset2 preset3 fb fbb divider

* inputs of the sampler's replica buffers
xloadfbp loadfb fb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadfbn loadfb fb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfbbp loadfbb fbb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadfbbn loadfbb fbb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(ckp) v(ckn) v(rst_n) v(fb) v(fbb) $saved
tran $step $stop 0 $step
let clock = v(ckp) - v(ckn)
wrdata presets.txt clock v(rst_n) v(fb)
wrdata nodes.txt v(ckp) v(ckn) v(fb) v(fbb) $saved
let last = time[length(time)-1]
echo "stop_time = $&last"
rusage time
.endc
.end
