.subckt coil outp outn ct ip=0 in=0
* ip and in are the branch currents for a restart with uic
lp outp tapp 0.75n ic={ip}
rp tapp ct 1.508
ln outn tapn 0.75n ic={in}
rn tapn ct 1.508
cp outp 0 50f
cn outn 0 50f
.ends coil
