* LO path run and record
* Control lines, included inside a .control block. The including deck sets
* flo and plo with alterparam and the record's name in the variable record.
.include "$ROOT/benches/reset.spi"
save v(lop) v(lon) v(xpath.xquad.g1) v(xpath.xquad.g3) v(turnon) v(vg0) v(vdd) i(vchain)
save v(losource) v(lo) v(xpath.xamp.base) v(xpath.xamp.collector) v(xpath.xamp.emitter)
save v(xpath.xamp.held) v(xpath.xamp.spill) v(xpath.xamp.heldemitter)
tran 5p 24n 0 5p
.include "$ROOT/benches/span.spi"
let lop = v(lop)
let lon = v(lon)
let gp = v(xpath.xquad.g1)
let gn = v(xpath.xquad.g3)
let von = v(turnon)
let vg0 = v(vg0)
let headroom = v(vdd) - v(vg0)
let ichain = i(vchain)

* Take the LO port and the worse of the amplifier's two gain devices
let lo = v(lo)
let ilo = (v(losource) - v(lo))/50
let vce_input = v(xpath.xamp.collector) - v(xpath.xamp.emitter)
let vce_held = v(xpath.xamp.spill) - v(xpath.xamp.heldemitter)
let vbc_input = v(xpath.xamp.base) - v(xpath.xamp.collector)
let vbc_held = v(xpath.xamp.held) - v(xpath.xamp.spill)
let vce_gain = (vce_input + vce_held - abs(vce_input - vce_held))/2
let vbc_gain = (vbc_input + vbc_held + abs(vbc_input - vbc_held))/2
wrdata $record lop lon gp gn von headroom ichain lo ilo vce_gain vbc_gain
