.subckt coil outp outn ct
lp outp tapp 0.75n
rp tapp ct 1.508
ln outn tapn 0.75n
rn tapn ct 1.508
cp outp 0 50f
cn outn 0 50f
.ends coil
