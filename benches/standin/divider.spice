* behavioural divide-by-32 for the loop benches, never used in cells/ or top/
* It counts the stand-in oscillator's cycles from the release of rst_n, and fb rises 15 cycles after it and every 32
* cycles after that. The edges take the rise and fall times and the advance of fbb that the sweep measured on the
* analog top. The presets are not modelled, since the bench aligns its reference to the first edges.
.subckt divider_standin vdd vss frequency rst_n preset0 preset1 preset2 preset3 fb fbb
+ rise_sharpness=70 fall_sharpness=70 fbb_advance=0
breleased released vss v=0.5*(1+tanh((v(rst_n,vss)-0.5*v(vdd,vss))/0.05))
brate rate vss v=v(frequency,vss)*v(released,vss)
acount %vd(rate vss) %vd(count vss) cycle_counter
.model cycle_counter int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)
bq q vss v=0.5*v(vdd,vss)*(1+tanh(rise_sharpness*sin(2*pi*(v(count,vss)-15)/32)))
bqb qb vss v=0.5*v(vdd,vss)*(1-tanh(fall_sharpness*sin(2*pi*(v(count,vss)-15+fbb_advance)/32)))

* output stage of the last tspc and its route to the sampler
rfb q fb 100
rfbb qb fbb 100
cwfb fb vss 5f
cwfbb fbb vss 5f
.ends divider_standin
