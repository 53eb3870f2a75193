* Node sets of the TIA test path, chosen by supply
* The npn13G2 thermal nodes (.t, in kelvin above ambient) are included, because
* Newton does not reach the fast_hot operating point without them. Each set is
* the operating point of one crossing, because the typical values fail at
* ff, 3.6 V, -40 C and at tt, 3.3 V, -40 C with the tightened tolerances of
* tia_twotone, and at ss, 3.0 V, 90 C with the usual ones. Above 3.45 V the
* values are those of ff, 3.6 V, -40 C, between 3.25 and 3.45 V those of tt,
* 3.3 V, -40 C, and below 3.25 V those of slow_cold. Each set converges at
* 90 C as well.

.nodeset v(ifn)=1.218 v(ifp)=1.218 v(rfn)=1.212 v(rfp)=1.212 v(vcm)=1.211
+ v(vssl)={vdd < 3.25 ? 0.03214 : (vdd > 3.45 ? 0.571 : 0.2628)} v(xpath.sumn)=1.212
+ v(xpath.sump)=1.212 v(xpath.vbleed)={vdd < 3.25 ? 1.864 : (vdd > 3.45 ? 2.556 : 2.211)}
+ v(xpath.vcasc)=2.108 v(xpath.vfcasc)={vdd < 3.25 ? 2.953 : 2.972}
+ v(xpath.vg0)={vdd < 3.25 ? 2.361 : (vdd > 3.45 ? 2.22 : 2.291)}
+ v(xpath.vsink)={vdd < 3.25 ? 1.092 : (vdd > 3.45 ? 1.017 : 1.055)}
+ v(xpath.vtail)={vdd < 3.25 ? 0.9536 : (vdd > 3.45 ? 0.8747 : 0.9147)}
+ v(xpath.xbias.am)={vdd < 3.25 ? 1.923 : (vdd > 3.45 ? 2.608 : 2.266)}
+ v(xpath.xbias.ao)={vdd < 3.25 ? 1.894 : (vdd > 3.45 ? 2.61 : 2.254)}
+ v(xpath.xbias.at)={vdd < 3.25 ? 0.9959 : (vdd > 3.45 ? 1.074 : 1.033)}
+ v(xpath.xbias.ca)=0.8154 v(xpath.xbias.cb)=0.8135 v(xpath.xbias.cmd)=0.8567
+ v(xpath.xbias.cmx)=1.211 v(xpath.xbias.cr)=2.109 v(xpath.xbias.cr2)=2.014
+ v(xpath.xbias.ea)=0.04283 v(xpath.xbias.fc1)=2.34 v(xpath.xbias.fcb)=2.016
+ v(xpath.xbias.ffb)={vdd < 3.25 ? 2.813 : 2.831}
+ v(xpath.xbias.fm)={vdd < 3.25 ? 1.917 : (vdd > 3.45 ? 2.602 : 2.261)}
+ v(xpath.xbias.fo)={vdd < 3.25 ? 2.084 : (vdd > 3.45 ? 2.868 : 2.505)}
+ v(xpath.xbias.fref)={vdd < 3.25 ? 2.81 : 2.827}
+ v(xpath.xbias.ft)={vdd < 3.25 ? 1.572 : (vdd > 3.45 ? 1.675 : 1.634)}
+ v(xpath.xbias.gcm)={vdd < 3.25 ? 2.492 : (vdd > 3.45 ? 2.393 : 2.443)}
+ v(xpath.xbias.gx)={vdd < 3.25 ? 2.133 : (vdd > 3.45 ? 1.991 : 2.062)}
+ v(xpath.xbias.monitor)={vdd < 3.25 ? 0.836 : (vdd > 3.45 ? 1.376 : 1.07)}
+ v(xpath.xbias.monitorcol)={vdd < 3.25 ? 0.8284 : (vdd > 3.45 ? 1.37 : 1.063)}
+ v(xpath.xbias.nb)={vdd < 3.25 ? 1.946 : (vdd > 3.45 ? 1.848 : 1.897)}
+ v(xpath.xbias.pg)={vdd < 3.25 ? 1.947 : (vdd > 3.45 ? 2.633 : 2.291)}
+ v(xpath.xbias.pushbase)={vdd < 3.25 ? 0.8352 : (vdd > 3.45 ? 1.378 : 1.072)}
+ v(xpath.xbias.pushcasc)={vdd < 3.25 ? 1.973 : (vdd > 3.45 ? 2.534 : 2.216)}
+ v(xpath.xbias.pushcasclow)={vdd < 3.25 ? 0.8203 : (vdd > 3.45 ? 1.363 : 1.057)}
+ v(xpath.xbias.pushcol)={vdd < 3.25 ? 1.086 : (vdd > 3.45 ? 1.705 : 1.36)}
+ v(xpath.xbias.pushmirror)={vdd < 3.25 ? 1.654 : (vdd > 3.45 ? 2.124 : 1.863)}
+ v(xpath.xbias.pushref)={vdd < 3.25 ? 0.8287 : (vdd > 3.45 ? 1.371 : 1.066)}
+ v(xpath.xbias.ra)={vdd < 3.25 ? 1.051 : (vdd > 3.45 ? 0.9791 : 1.017)}
+ v(xpath.xbias.rb1)=1.228 v(xpath.xbias.rb2)=0.8132 v(xpath.xbias.rc)=2.1
+ v(xpath.xbias.rcb)=2.041 v(xpath.xbias.rd)={vdd < 3.25 ? 2.427 : (vdd > 3.45 ? 2.469 : 2.462)}
+ v(xpath.xbias.re)=0.3523
+ v(xpath.xbias.reg)={vdd < 3.25 ? 1.944 : (vdd > 3.45 ? 0.915 : 1.014)}
+ v(xpath.xbias.rf)={vdd < 3.25 ? 2.058 : 2.082}
+ v(xpath.xbias.rg)={vdd < 3.25 ? 2.933 : (vdd > 3.45 ? 2.962 : 2.961)} v(xpath.xbias.ro)=1.211
+ v(xpath.xbias.rref)={vdd < 3.25 ? 1.092 : (vdd > 3.45 ? 1.624 : 1.318)}
+ v(xpath.xbias.rrx)={vdd < 3.25 ? 0.85 : (vdd > 3.45 ? 1.382 : 1.076)}
+ v(xpath.xbias.rt)={vdd < 3.25 ? 2.041 : (vdd > 3.45 ? 2.481 : 2.222)} v(xpath.xbias.rx)=1.15
+ v(xpath.xbias.sa)={vdd < 3.25 ? 1.942 : (vdd > 3.45 ? 2.623 : 2.283)}
+ v(xpath.xbias.sd)={vdd < 3.25 ? 2.014 : (vdd > 3.45 ? 2.551 : 2.281)}
+ v(xpath.xbias.sense)={vdd < 3.25 ? 1.724 : (vdd > 3.45 ? 2.409 : 2.068)}
+ v(xpath.xbias.sensegate)={vdd < 3.25 ? 0.836 : (vdd > 3.45 ? 1.376 : 1.07)}
+ v(xpath.xbias.senseref)={vdd < 3.25 ? 0.8389 : (vdd > 3.45 ? 1.382 : 1.074)}
+ v(xpath.xbias.sn)={vdd < 3.25 ? 0.8059 : (vdd > 3.45 ? 0.7225 : 0.7649)}
+ v(xpath.xbias.st)={vdd < 3.25 ? 0.2762 : (vdd > 3.45 ? 0.3435 : 0.3088)}
+ v(xpath.xbias.su)={vdd < 3.25 ? 0.01228 : (vdd > 3.45 ? 0.04032 : 0.02374)}
+ v(xpath.xbias.tap)={vdd < 3.25 ? 1.067 : (vdd > 3.45 ? 1.628 : 1.322)}
+ v(xpath.xbias.vd)={vdd < 3.25 ? 1.916 : (vdd > 3.45 ? 2.599 : 2.259)} v(xpath.xbias.vr)=1.187
+ v(xpath.xbias.xq1a.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq1b.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq1c.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq1d.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq1e.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq1f.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq1g.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq1h.t)={vdd < 3.25 ? 1.573e-08 : (vdd > 3.45 ? 1.908e-08 : 1.723e-08)}
+ v(xpath.xbias.xq2.t)={vdd < 3.25 ? 1.324e-07 : (vdd > 3.45 ? 1.608e-07 : 1.452e-07)}
+ v(xpath.xbias.xqa.t)={vdd < 3.25 ? 9.829e-08 : (vdd > 3.45 ? 1.197e-07 : 1.079e-07)}
+ v(xpath.xbias.xqb1.t)={vdd < 3.25 ? 1.288e-07 : (vdd > 3.45 ? 1.594e-07 : 1.429e-07)}
+ v(xpath.xbias.xqb2.t)={vdd < 3.25 ? 1.288e-07 : (vdd > 3.45 ? 1.594e-07 : 1.429e-07)}
+ v(xpath.xbias.xqcm.t)={vdd < 3.25 ? 9.694e-07 : (vdd > 3.45 ? 1.182e-06 : 1.066e-06)}
+ v(xpath.xbias.xqf1.t)={vdd < 3.25 ? 1.241e-07 : (vdd > 3.45 ? 1.281e-07 : 1.359e-07)}
+ v(xpath.xbias.xqrc.t)={vdd < 3.25 ? 3.561e-06 : (vdd > 3.45 ? 4.317e-06 : 3.898e-06)}
+ v(xpath.xbias.xqrf.t)={vdd < 3.25 ? 3.045e-06 : (vdd > 3.45 ? 3.873e-06 : 3.474e-06)}
+ v(xpath.xbias.xqrg.t)={vdd < 3.25 ? 3.393e-06 : (vdd > 3.45 ? 6.764e-06 : 4.85e-06)}
+ v(xpath.xbias.xqrp.t)={vdd < 3.25 ? 1.1e-06 : (vdd > 3.45 ? 1.364e-06 : 1.219e-06)}
+ v(xpath.xbias.xqrr.t)={vdd < 3.25 ? 1.331e-07 : (vdd > 3.45 ? 1.61e-07 : 1.456e-07)}
+ v(xpath.xquad.g1)=3.511 v(xpath.xquad.g2)=3.511 v(xpath.xquad.g3)=1.211
+ v(xpath.xquad.g4)=1.211 v(xpath.xtia.cn)=2.104 v(xpath.xtia.cp)=2.104
+ v(xpath.xtia.dkn)={vdd < 3.25 ? 1.526 : 1.62} v(xpath.xtia.dkp)={vdd < 3.25 ? 1.526 : 1.62}
+ v(xpath.xtia.fn)={vdd < 3.25 ? 2.06 : 2.086} v(xpath.xtia.fp)={vdd < 3.25 ? 2.06 : 2.086}
+ v(xpath.xtia.tail)=0.3541 v(xpath.xtia.xn)=1.222 v(xpath.xtia.xp)=1.222
+ v(xpath.xtia.xq1n1.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1n2.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1n3.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1n4.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1n5.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1n6.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1p1.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1p2.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1p3.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1p4.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1p5.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq1p6.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.495)}
+ v(xpath.xtia.xq2n1.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.562)}
+ v(xpath.xtia.xq2n2.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.562)}
+ v(xpath.xtia.xq2p1.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.562)}
+ v(xpath.xtia.xq2p2.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.562)}
+ v(xpath.xtia.xq4n1.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.387)}
+ v(xpath.xtia.xq4n2.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.387)}
+ v(xpath.xtia.xq4p1.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.387)}
+ v(xpath.xtia.xq4p2.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.387)}
+ v(xpath.xtia.xq5n1.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.279)}
+ v(xpath.xtia.xq5n2.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.279)}
+ v(xpath.xtia.xq5p1.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.279)}
+ v(xpath.xtia.xq5p2.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.279)}
