* behavioural retiming flop on the falling clock edge for the loop benches, never used in cells/ or top/
.subckt retime_standin vdd vss ck d q
.param load=10f tau=5p

* master follows d while ck is high, slave follows the master while ck is low
btrack track vss v=0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/0.05))
bhold hold vss v=0.5*(1-tanh((v(ck,vss)-0.4*v(vdd,vss))/0.05))

bmaster vss master i={load/tau}*v(track,vss)*(0.5*v(vdd,vss)*(1+tanh((v(d,vss)-0.5*v(vdd,vss))/0.05))-v(master,vss))
cmaster master vss {load}
rmaster master vss 1e12

bslave vss slave i={load/tau}*v(hold,vss)*(0.5*v(vdd,vss)*(1+tanh((v(master,vss)-0.5*v(vdd,vss))/0.02))-v(slave,vss))
cslave slave vss {load}
rslave slave vss 1e12

bq q vss v=0.5*v(vdd,vss)*(1+tanh((v(slave,vss)-0.5*v(vdd,vss))/0.1))
.ends retime_standin
