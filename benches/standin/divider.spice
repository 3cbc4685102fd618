* behavioural divide-by-32 for the loop benches, never used in cells/ or top/
* five master-slave toggle stages on the rising clock, reset to their preset levels
.subckt toggle_standin vdd vss clkp clkn rst_n preset q qb tau=3p width=0.05
.param load=10f
* clock high and reset asserted, as smooth switches
bclock clock vss v=0.5*(1+tanh(v(clkp,clkn)/width))
breset reset vss v=0.5*(1-tanh((v(rst_n,vss)-0.5*v(vdd,vss))/0.05))

* each latch regenerates to the rails through a comparator on the other one
bslave_b slave_b vss v=0.5*v(vdd,vss)*(1-tanh((v(slave,vss)-0.5*v(vdd,vss))/0.02))
bmaster_level master_level vss v=0.5*v(vdd,vss)*(1+tanh((v(master,vss)-0.5*v(vdd,vss))/0.02))

* master follows the inverted slave while the clock is low
bmaster vss master i={load/tau}*((1-v(clock,vss))*(1-v(reset,vss))*(v(slave_b,vss)-v(master,vss))
+ + v(reset,vss)*(v(vdd,vss)-v(preset,vss)-v(master,vss)))
cmaster master vss {load}
rmaster master vss 1e12

* slave follows the master while the clock is high
bslave vss slave i={load/tau}*(v(clock,vss)*(1-v(reset,vss))*(v(master_level,vss)-v(slave,vss))
+ + v(reset,vss)*(v(preset,vss)-v(slave,vss)))
cslave slave vss {load}
rslave slave vss 1e12

bq q vss v=0.5*v(vdd,vss)*(1+tanh((v(slave,vss)-0.5*v(vdd,vss))/0.1))
bqb qb vss v=v(vdd,vss)-v(q,vss)
.ends toggle_standin

.subckt divider_standin vdd vss ckp ckn vbn rst_n preset0 preset1 preset2 preset3 fb fbb
xcml vdd vss ckp ckn rst_n vss div2 div2b toggle_standin
xstage0 vdd vss div2 div2b rst_n preset0 div4 div4b toggle_standin
xstage1 vdd vss div4 div4b rst_n preset1 div8 div8b toggle_standin
xstage2 vdd vss div8 div8b rst_n preset2 div16 div16b toggle_standin
xstage3 vdd vss div16 div16b rst_n preset3 fb fbb toggle_standin
.ends divider_standin
