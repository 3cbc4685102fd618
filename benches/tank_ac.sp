* klavik oscillator tank and banks from AC admittances at the operating point

* models, cells and coil of the corner; the pair's fingers and the bank branches of its netlist
.include corner.spice
.include parts.spice

.csparam supply={vdd}
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd vss vbn vbn_div vbn_buf vvar bias

* code ports in groups that give fine 0 1 32 63 64 and tracking 0 1 16 31 32
vband0 cband0 0 0
vband1 cband1 0 0
vband2 cband2 0 0
vband3 cband3 0 0
vband4 cband4 0 0
vfine_first cfine_first 0 0
vfine_low cfine_low 0 0
vfine_high cfine_high 0 0
vfine_last cfine_last 0 0
vprop0 cprop0 0 0
vprop1 cprop1 0 0
vtrack_first ctrack_first 0 0
vtrack_low ctrack_low 0 0
vtrack_high ctrack_high 0 0
vtrack_last ctrack_last 0 0

xcoil outp outn vdd coil
xosc outp outn vdd vss vbn vvar cband0 cband1 cband2 cband3 cband4 cfine_first cfine_low cfine_low cfine_low
+ cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low
+ cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low
+ cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_low cfine_high cfine_high
+ cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high
+ cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high
+ cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high cfine_high
+ cfine_high cfine_high cfine_last cprop0 cprop1 ctrack_first ctrack_low ctrack_low ctrack_low ctrack_low
+ ctrack_low ctrack_low ctrack_low ctrack_low ctrack_low ctrack_low ctrack_low ctrack_low ctrack_low
+ ctrack_low ctrack_low ctrack_high ctrack_high ctrack_high ctrack_high ctrack_high ctrack_high ctrack_high
+ ctrack_high ctrack_high ctrack_high ctrack_high ctrack_high ctrack_high ctrack_high ctrack_high ctrack_last
+ osc

* divider input, output buffer and the serializer's clock pair
xdivider vdd vss outp outn vbn_div vdd dividerq dividerqb div_cml
xbuffer vdd vss outp outn vbn_buf vdd clockp clockn outbuf
xserp serd clockp sertail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsern serd clockn sertail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vserd serd 0 1.2
rsertail sertail 0 400
cserp clockp 0 50f
csern clockn 0 50f

* differential test current into the tank
idrive outn outp dc 0 ac 1

* each bank branch alone, its tank ends held at the supply by a differential AC source
xbiasbranch vdd vss vdd vss vbnbranch vbn_divbranch vbn_bufbranch vvarbranch bias
vbranchcode branchcode 0 0
xbranchfine branchfinep branchfinen vdd vss vvarbranch branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode tank_branch_fine
vbranchfinep branchfinep 0 dc {vdd} ac 0.5
vbranchfinen branchfinen 0 dc {vdd} ac 0.5 180
xbranchtrack branchtrackp branchtrackn vdd vss vvarbranch branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode branchcode
+ branchcode tank_branch_track
vbranchtrackp branchtrackp 0 dc {vdd} ac 0.5
vbranchtrackn branchtrackn 0 dc {vdd} ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

* start-up margin and loaded Q: every band at both ends of the other groups, then inner codes
compose inner_band values 0 0 0 16 16 16 31 31 31
compose inner_fine values 32 64 0 32 64 0 32 64 0
compose inner_prop values 1 2 0 1 2 0 1 2 0
compose inner_track values 16 0 32 16 0 32 16 0 32
compose step_fine values 0 1 63 64 32 32 32 32 32 32 32 32 0
compose step_prop values 1 1 1 1 1 1 1 1 0 1 1 2 1
compose step_track values 16 16 16 16 0 1 31 32 16 16 16 16 16
let index = 0
while index lt 64 + length(inner_band)
  if index lt 64
    let band = floor(index / 2)
    let high = index - 2 * band
    let fine = 64 * high
    let prop = 2 * high
    let track = 32 * high
  else
    let inner = index - 64
    let band = inner_band[inner]
    let fine = inner_fine[inner]
    let prop = inner_prop[inner]
    let track = inner_track[inner]
  end
  let level = supply * (band - 2 * floor(band / 2))
  alter vband0 dc = $&level
  let level = supply * (floor(band / 2) - 2 * floor(band / 4))
  alter vband1 dc = $&level
  let level = supply * (floor(band / 4) - 2 * floor(band / 8))
  alter vband2 dc = $&level
  let level = supply * (floor(band / 8) - 2 * floor(band / 16))
  alter vband3 dc = $&level
  let level = supply * (floor(band / 16) - 2 * floor(band / 32))
  alter vband4 dc = $&level
  let level = supply * (fine ge 1)
  alter vfine_first dc = $&level
  let level = supply * (fine ge 32)
  alter vfine_low dc = $&level
  let level = supply * (fine ge 63)
  alter vfine_high dc = $&level
  let level = supply * (fine ge 64)
  alter vfine_last dc = $&level
  let level = supply * (prop ge 1)
  alter vprop0 dc = $&level
  let level = supply * (prop ge 2)
  alter vprop1 dc = $&level
  let level = supply * (track ge 1)
  alter vtrack_first dc = $&level
  let level = supply * (track ge 16)
  alter vtrack_low dc = $&level
  let level = supply * (track ge 31)
  alter vtrack_high dc = $&level
  let level = supply * (track ge 32)
  alter vtrack_last dc = $&level

  set name = $&index
  echo "code set $&index band $&band fine $&fine prop $&prop track $&track"
  ac lin 241 2.6g 3.8g
  let gm_{$name}_p = $pair_p
  let gm_{$name}_n = $pair_n
  print gm_{$name}_p gm_{$name}_n
  wrdata tank_{$name}.txt v(outp) v(outn)
  let index = index + 1
end

* varactor Q: each branch in both states, then the tank before and after one unit of each bank at both ends
* of its code with the other banks mid-code, and the first state again as a null
foreach high 0 1
  let level = supply * $high
  alter vbranchcode dc = $&level
  ac lin 1 3.2g 3.2g
  let y = (i(vbranchfinen) - i(vbranchfinep)) / (v(branchfinep) - v(branchfinen))
  let gbranch_fine_$high = real(y)
  let bbranch_fine_$high = imag(y)
  let y = (i(vbranchtrackn) - i(vbranchtrackp)) / (v(branchtrackp) - v(branchtrackn))
  let gbranch_track_$high = real(y)
  let bbranch_track_$high = imag(y)
  print gbranch_fine_$high bbranch_fine_$high gbranch_track_$high bbranch_track_$high
end

let index = 0
alter vband4 dc = $&supply
alter vband3 dc = 0
alter vband2 dc = 0
alter vband1 dc = 0
alter vband0 dc = 0
foreach state fine_empty_before fine_empty_after fine_full_before fine_full_after track_empty_before track_empty_after track_full_before track_full_after prop_empty_before prop_empty_after prop_full_before prop_full_after null
  let fine = step_fine[index]
  let prop = step_prop[index]
  let track = step_track[index]
  let level = supply * (fine ge 1)
  alter vfine_first dc = $&level
  let level = supply * (fine ge 32)
  alter vfine_low dc = $&level
  let level = supply * (fine ge 63)
  alter vfine_high dc = $&level
  let level = supply * (fine ge 64)
  alter vfine_last dc = $&level
  let level = supply * (prop ge 1)
  alter vprop0 dc = $&level
  let level = supply * (prop ge 2)
  alter vprop1 dc = $&level
  let level = supply * (track ge 1)
  alter vtrack_first dc = $&level
  let level = supply * (track ge 16)
  alter vtrack_low dc = $&level
  let level = supply * (track ge 31)
  alter vtrack_high dc = $&level
  let level = supply * (track ge 32)
  alter vtrack_last dc = $&level
  ac lin 1 3.2g 3.2g
  let y = 2 / (v(outp) - v(outn))
  let g_$state = real(y)
  let b_$state = imag(y)
  print g_$state b_$state
  let index = index + 1
end
rusage time
.endc
.end
