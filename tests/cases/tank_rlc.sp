* differential parallel rlc tank, passive and with a cross-coupled transconductor

* passive: 150 ohm, 0.75 nh and 3.2982 pf per side, centre tap at ac ground
iddrive outn outp dc 0 ac 1
lp outp ct 0.75n
ln outn ct 0.75n
vct ct 0 0
rp outp 0 150
rn outn 0 150
cp outp 0 3.2982p
cn outn 0 3.2982p

* active: the same tank, 20 ms of transconductance and 1.5 ms of output conductance per side
iadrive aoutn aoutp dc 0 ac 1
lap aoutp act 0.75n
lan aoutn act 0.75n
vact act 0 0
rap aoutp 0 150
ran aoutn 0 150
cap aoutp 0 3.2982p
can aoutn 0 3.2982p
gap aoutp 0 aoutn 0 20m
gan aoutn 0 aoutp 0 20m
roap aoutp 0 666.667
roan aoutn 0 666.667

.control
set wr_singlescale
set wr_vecnames
ac lin 2001 2.4e9 4.4e9
wrdata tank_rlc.txt v(outp) v(outn) v(aoutp) v(aoutn)
.endc
.end
