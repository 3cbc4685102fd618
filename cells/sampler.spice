.subckt sampler_inverter vdd vss in out
XMN out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, light load on the latch nodes
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nfet for equal edges
.ends sampler_inverter

.subckt sampler_nor vdd vss a b y
XMNA y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum pull-down
XMNB y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum pull-down
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series stack, four times the nfet
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series stack, four times the nfet
.ends sampler_nor

.subckt sampler_buffer vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 6 ff on the driving pin
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; rise matched to fall
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 25 ps edge into about 40 ff
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; rise matched to fall
.ends sampler_buffer

.subckt sampler vdd vss ref fb fbb q qb

* clock and replica buffers
Xbufref vdd vss ref clk sampler_buffer
Xbuffb vdd vss fb inp sampler_buffer
Xbuffbb vdd vss fbb inn sampler_buffer

* load matching
* each buffer drives the same gates (tail, four precharge pfets, one input device), so the three paths keep
* equal delays at every corner.
XDCLK vss clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of an input gate
XDINPT vss inp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; copy of the tail gate
XDINPR vdd inp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; copy of the four precharge gates
XDINNT vss inn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; copy of the tail gate
XDINNR vdd inn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; copy of the four precharge gates
cwclk clk vss 3f ; estimated route, buffer to strongarm
cwinp inp vss 3f ; estimated route, same length as the clock
cwinn inn vss 3f ; estimated route, same length as the clock

* strongarm
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; carries input and bleed current
XMI1 x1 inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair
XMI2 x2 inn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair
* the bleed pair keeps a discharge path on each side after its input has switched off, so the latch
* resolves the early imbalance instead of following the late input. Its width sets the aperture delay.
XMB1 x1 vdd tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; offset near zero at tt, within 8 ps at the corners
XMB2 x2 vdd tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; offset near zero at tt, within 8 ps at the corners
XMN1 outa outb x1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regenerative pair
XMN2 outb outa x2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regenerative pair
XMP1 outa outb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regenerative pair
XMP2 outb outa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; regenerative pair
XMR1 outa clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within the low half cycle
XMR2 outb clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within the low half cycle
XMR3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the last decision
XMR4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the last decision

* sr latch
* inverters sit between the strongarm and the latch because a latch gate's load depends on the held state.
Xseti vdd vss outa set sampler_inverter
Xreseti vdd vss outb reset sampler_inverter
Xset vdd vss set qi qbi sampler_nor
Xreset vdd vss reset qbi qi sampler_nor

* outputs
Xoutq vdd vss qbi q sampler_inverter
Xoutqb vdd vss qi qb sampler_inverter
.ends sampler
