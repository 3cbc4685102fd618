* behavioural bang-bang sampler for the loop benches, never used in cells/ or top/
* q high when fb was already high at the rising edge of ref (feedback early)
.subckt sampler_standin vdd vss ref fb fbb q qb
.param load=10f tau_master=1p tau_slave=5p

* the master samples where ref crosses half the supply, as the phase error is measured
btrack track vss v=0.5*(1-tanh((v(ref,vss)-0.5*v(vdd,vss))/0.03))
bhold hold vss v=0.5*(1+tanh((v(ref,vss)-0.6*v(vdd,vss))/0.03))

bmaster vss master i={load/tau_master}*v(track,vss)*(0.5*v(vdd,vss)*(1+tanh(v(fb,fbb)/0.05))-v(master,vss))
cmaster master vss {load}
rmaster master vss 1e12

bslave vss slave i={load/tau_slave}*v(hold,vss)*(0.5*v(vdd,vss)*(1+tanh((v(master,vss)-0.5*v(vdd,vss))/0.02))-v(slave,vss))
cslave slave vss {load}
rslave slave vss 1e12

bq q vss v=0.5*v(vdd,vss)*(1+tanh((v(slave,vss)-0.5*v(vdd,vss))/0.1))
bqb qb vss v=v(vdd,vss)-v(q,vss)
.ends sampler_standin
