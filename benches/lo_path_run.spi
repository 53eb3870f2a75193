* LO path run and record
* Control lines, included inside a .control block. The including deck sets
* flo with alterparam and the record's name in the variable record.
reset
save v(lop) v(lon) v(xpath.xquad.g1) v(xpath.xquad.g3) v(turnon) v(vg0) v(vdd) i(vchain)
tran 5p 24n 0 5p
let lop = v(lop)
let lon = v(lon)
let gp = v(xpath.xquad.g1)
let gn = v(xpath.xquad.g3)
let von = v(turnon)
let vg0 = v(vg0)
let headroom = v(vdd) - v(vg0)
let ichain = i(vchain)
wrdata $record lop lon gp gn von headroom ichain
