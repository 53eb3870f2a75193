LO chain gate edges at 2.68 GHz into the drawn quad
* Antiphase 2.68 GHz sines of 0.7 V peak to peak through 50 ohm stand in for
* the limiter's emitter followers, whose collector loads swing 0.7 V. The
* chain runs between VDD and VSSL = VDD - 3.05 V (VSS where that falls below
* it) and drives the quad, whose gates are biased at VG0 and whose channels
* sit at VCM. The self-bias settles within 12 ns and the edges are taken over
* the next 8 ns.

.param flo = 2.68e9
.param vssl = {max(vdd - 3.05, 0)}

Vdd vdd 0 {vdd}
Vssl vssl 0 {vssl}

* Limiter stand-in, 50 ohm a side
Vlimp limpsource 0 sin(1.5 0.35 {flo})
Vlimn limnsource 0 sin(1.5 -0.35 {flo})
Rlimp limpsource limp 50
Rlimn limnsource limn 50

Xchain limp limn lop lon vdd vssl 0 lo_chain

* Quad load, gates at VG0 and channels at VCM
Xquad vcm vcm vcm vcm lop lon vg0 vg0 0 quad
Vcm vcm 0 1.3
Vg0 vg0 0 2.4

.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon)
tran 2p 20n 0 2p
.include "$ROOT/benches/span.spi"
let lop = v(lop)
let lon = v(lon)
wrdata chain.txt lop lon
.include "$ROOT/benches/cost.spi"
.endc
.end
