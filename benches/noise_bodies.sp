* klavik noise bench: the bias cell's kit resistors one by one, each copy against a plain resistor's noise
.include corner.spice

* per run: the copies with their test currents, and their names
.include copies.spice
.include run.spice

.control
set wr_singlescale
set wr_vecnames
foreach copy $copies
  noise v(copy_{$copy}) icopy_{$copy} lin 1 1e3 1e3 1
  setplot noise1
  wrdata copy_{$copy}.txt all
  destroy all
end
rusage time
.endc
.end
