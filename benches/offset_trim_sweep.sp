* offset_trim Vref over the 16 OFFSET words, for gibladder.benches.offset_trim sweep and steps
* The file's word is read back from the source voltages, so it is the word that was actually applied.

* SUPPLY AND WORD
* The OFFSET sources are changed with alter, which needs no reset, so the extracted circuit is parsed once.
VDD vdd 0 {vdd}
V3 offset3 0 0
V2 offset2 0 0
V1 offset1 0 0
V0 offset0 0 0

X1 offset3 offset2 offset1 offset0 vref vdd 0 offset_trim

* KLU takes the extracted block's operating points in a thirtieth of the default solver's time
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* RESULTS
* These are made before the first op, so they sit in the constant plot and every op plot can reach them. A
* word that is never run keeps -1.
let words = vector(16) * 0 - 1
let supplies = vector(16) * 0
let levels = vector(16) * 0
let currents = vector(16) * 0
let index = 0

* WORDS
* Each word's source levels are taken from the supply of the operating point before it.
op
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = v(vdd) * (floor($value / 8) - 2 * floor($value / 16))
  let level2 = v(vdd) * (floor($value / 4) - 2 * floor($value / 8))
  let level1 = v(vdd) * (floor($value / 2) - 2 * floor($value / 4))
  let level0 = v(vdd) * ($value - 2 * floor($value / 2))
  alter V3 dc = $&level3
  alter V2 dc = $&level2
  alter V1 dc = $&level1
  alter V0 dc = $&level0
  op
  let words[index] = (8 * v(offset3) + 4 * v(offset2) + 2 * v(offset1) + v(offset0)) / v(vdd)
  let supplies[index] = v(vdd)
  let levels[index] = v(vref)
  let currents[index] = -i(VDD)
  let index = index + 1
end

* FILE
* The first vector made in a new plot is its scale, so the run order comes first.
setplot new
let point = vector(16)
let word = words
let supply = supplies
let vref = levels
let current = currents
wrdata offset_sweep.txt word supply vref current
.endc

.end
