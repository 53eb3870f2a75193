* Node sets near the operating point of the TIA and the quad beside the bias block
* The npn13G2 thermal nodes (.t, in kelvin above ambient) are included, because
* Newton does not reach the fast_hot operating point without them. Below a 3.25 V
* supply the values are those of slow_cold, where the rail regulator is in
* dropout, because the typical values do not converge there.

.include "$ROOT/benches/bias_block_nodeset.spi"

.nodeset v(ifn)={vdd < 3.25 ? 1.221 : 1.268} v(ifp)={vdd < 3.25 ? 1.221 : 1.268}
+ v(sumn)={vdd < 3.25 ? 1.213 : 1.264} v(sump)={vdd < 3.25 ? 1.213 : 1.264}
+ v(xquad.g1)={vdd < 3.25 ? 2.361 : 2.395} v(xquad.g2)={vdd < 3.25 ? 2.361 : 2.395}
+ v(xquad.g3)={vdd < 3.25 ? 2.361 : 2.395} v(xquad.g4)={vdd < 3.25 ? 2.361 : 2.395}
+ v(xtia.cn)={vdd < 3.25 ? 2.113 : 2.1} v(xtia.cp)={vdd < 3.25 ? 2.113 : 2.1}
+ v(xtia.dkn)={vdd < 3.25 ? 1.615 : 1.693} v(xtia.dkp)={vdd < 3.25 ? 1.615 : 1.693}
+ v(xtia.fn)={vdd < 3.25 ? 2.06 : 2.118} v(xtia.fp)={vdd < 3.25 ? 2.06 : 2.118}
+ v(xtia.tail)={vdd < 3.25 ? 0.351 : 0.4663} v(xtia.xn)={vdd < 3.25 ? 1.221 : 1.257}
+ v(xtia.xp)={vdd < 3.25 ? 1.221 : 1.257} v(xtia.xq1n1.t)={vdd < 3.25 ? 1.354 : 1.47}
+ v(xtia.xq1n2.t)={vdd < 3.25 ? 1.354 : 1.47} v(xtia.xq1n3.t)={vdd < 3.25 ? 1.354 : 1.47}
+ v(xtia.xq1n4.t)={vdd < 3.25 ? 1.354 : 1.47} v(xtia.xq1n5.t)={vdd < 3.25 ? 1.354 : 1.47}
+ v(xtia.xq1n6.t)={vdd < 3.25 ? 1.354 : 1.47} v(xtia.xq1p1.t)={vdd < 3.25 ? 1.354 : 1.47}
+ v(xtia.xq1p2.t)={vdd < 3.25 ? 1.354 : 1.47} v(xtia.xq1p3.t)={vdd < 3.25 ? 1.354 : 1.47}
+ v(xtia.xq1p4.t)={vdd < 3.25 ? 1.354 : 1.47} v(xtia.xq1p5.t)={vdd < 3.25 ? 1.354 : 1.47}
+ v(xtia.xq1p6.t)={vdd < 3.25 ? 1.354 : 1.47} v(xtia.xq2n1.t)={vdd < 3.25 ? 4.166 : 4.697}
+ v(xtia.xq2n2.t)={vdd < 3.25 ? 4.166 : 4.697} v(xtia.xq2p1.t)={vdd < 3.25 ? 4.166 : 4.697}
+ v(xtia.xq2p2.t)={vdd < 3.25 ? 4.166 : 4.697} v(xtia.xq4n1.t)={vdd < 3.25 ? 3.847 : 4.531}
+ v(xtia.xq4n2.t)={vdd < 3.25 ? 3.847 : 4.531} v(xtia.xq4p1.t)={vdd < 3.25 ? 3.847 : 4.531}
+ v(xtia.xq4p2.t)={vdd < 3.25 ? 3.847 : 4.531} v(xtia.xq5n1.t)={vdd < 3.25 ? 4.405 : 6.433}
+ v(xtia.xq5n2.t)={vdd < 3.25 ? 4.405 : 6.433} v(xtia.xq5p1.t)={vdd < 3.25 ? 4.405 : 6.433}
+ v(xtia.xq5p2.t)={vdd < 3.25 ? 4.405 : 6.433}
