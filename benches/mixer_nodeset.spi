* Node sets for the whole mixer near the typical operating point of its TIA and bias block
* The npn13G2 thermal nodes (.t, in kelvin above ambient) are included, because
* Newton does not reach the fast_hot operating point without them.

.nodeset v(ifn)=1.268 v(ifp)=1.268 v(xdut.rfn)=1.264 v(xdut.rfp)=1.264 v(xdut.sumn)=1.264
+ v(xdut.sump)=1.264 v(xdut.vbleed)=2.21 v(xdut.vcasc)=2.091 v(xdut.vcm)=1.264
+ v(xdut.vfcasc)=2.949 v(xdut.vg0)=2.395 v(xdut.vsink)=1.063 v(xdut.vssl)=0.2462
+ v(xdut.vtail)=0.9008 v(xdut.xbias.am)=2.288 v(xdut.xbias.ao)=2.261 v(xdut.xbias.at)=1.033
+ v(xdut.xbias.ca)=0.7479 v(xdut.xbias.cb)=0.7457 v(xdut.xbias.cmd)=0.8017
+ v(xdut.xbias.cmx)=1.262 v(xdut.xbias.cr)=2.091 v(xdut.xbias.cr2)=1.991
+ v(xdut.xbias.ea)=0.05571 v(xdut.xbias.fc1)=2.287 v(xdut.xbias.fcb)=1.993
+ v(xdut.xbias.ffb)=2.81 v(xdut.xbias.fm)=2.282 v(xdut.xbias.fo)=2.551 v(xdut.xbias.fref)=2.806
+ v(xdut.xbias.ft)=1.628 v(xdut.xbias.gcm)=2.541 v(xdut.xbias.gx)=2.097
+ v(xdut.xbias.monitor)=1.035 v(xdut.xbias.monitorcol)=1.023 v(xdut.xbias.nb)=1.829
+ v(xdut.xbias.pg)=2.274 v(xdut.xbias.pushbase)=0.9962 v(xdut.xbias.pushcasc)=2.142
+ v(xdut.xbias.pushcasclow)=0.9741 v(xdut.xbias.pushcol)=1.314 v(xdut.xbias.pushmirror)=1.859
+ v(xdut.xbias.pushref)=0.9871 v(xdut.xbias.ra)=1.06 v(xdut.xbias.rb1)=1.28
+ v(xdut.xbias.rb2)=0.7451 v(xdut.xbias.rc)=2.097 v(xdut.xbias.rcb)=2.025 v(xdut.xbias.rd)=2.511
+ v(xdut.xbias.re)=0.4628 v(xdut.xbias.reg)=1.031 v(xdut.xbias.rf)=2.113 v(xdut.xbias.rg)=2.926
+ v(xdut.xbias.ro)=1.261 v(xdut.xbias.rref)=1.307 v(xdut.xbias.rrx)=0.992 v(xdut.xbias.rt)=2.2
+ v(xdut.xbias.rx)=1.187 v(xdut.xbias.sa)=2.306 v(xdut.xbias.sd)=2.315 v(xdut.xbias.sense)=2.055
+ v(xdut.xbias.sensegate)=1.035 v(xdut.xbias.senseref)=1.05 v(xdut.xbias.sn)=0.7746
+ v(xdut.xbias.st)=0.3676 v(xdut.xbias.su)=0.01547 v(xdut.xbias.tap)=1.311
+ v(xdut.xbias.vd)=2.274 v(xdut.xbias.vr)=1.263 v(xdut.xbias.xq1a.t)=1.991e-08
+ v(xdut.xbias.xq1b.t)=1.991e-08 v(xdut.xbias.xq1c.t)=1.991e-08 v(xdut.xbias.xq1d.t)=1.991e-08
+ v(xdut.xbias.xq1e.t)=1.991e-08 v(xdut.xbias.xq1f.t)=1.991e-08 v(xdut.xbias.xq1g.t)=1.991e-08
+ v(xdut.xbias.xq1h.t)=1.991e-08 v(xdut.xbias.xq2.t)=1.715e-07 v(xdut.xbias.xqa.t)=1.03e-07
+ v(xdut.xbias.xqb1.t)=1.672e-07 v(xdut.xbias.xqb2.t)=1.672e-07 v(xdut.xbias.xqcm.t)=1.283e-06
+ v(xdut.xbias.xqf1.t)=1.299e-07 v(xdut.xbias.xqrc.t)=4.029e-06 v(xdut.xbias.xqrf.t)=3.827e-06
+ v(xdut.xbias.xqrg.t)=4.803e-06 v(xdut.xbias.xqrp.t)=1.193e-06 v(xdut.xbias.xqrr.t)=1.72e-07
+ v(xdut.xquad.g1)=3.564 v(xdut.xquad.g2)=3.564 v(xdut.xquad.g3)=1.264 v(xdut.xquad.g4)=1.264
+ v(xdut.xtia.cn)=2.1 v(xdut.xtia.cp)=2.1 v(xdut.xtia.dkn)=1.693 v(xdut.xtia.dkp)=1.693
+ v(xdut.xtia.fn)=2.118 v(xdut.xtia.fp)=2.118 v(xdut.xtia.tail)=0.4663 v(xdut.xtia.xn)=1.257
+ v(xdut.xtia.xp)=1.257 v(xdut.xtia.xq1n1.t)=1.47 v(xdut.xtia.xq1n2.t)=1.47
+ v(xdut.xtia.xq1n3.t)=1.47 v(xdut.xtia.xq1n4.t)=1.47 v(xdut.xtia.xq1n5.t)=1.47
+ v(xdut.xtia.xq1n6.t)=1.47 v(xdut.xtia.xq1p1.t)=1.47 v(xdut.xtia.xq1p2.t)=1.47
+ v(xdut.xtia.xq1p3.t)=1.47 v(xdut.xtia.xq1p4.t)=1.47 v(xdut.xtia.xq1p5.t)=1.47
+ v(xdut.xtia.xq1p6.t)=1.47 v(xdut.xtia.xq2n1.t)=4.697 v(xdut.xtia.xq2n2.t)=4.697
+ v(xdut.xtia.xq2p1.t)=4.697 v(xdut.xtia.xq2p2.t)=4.697 v(xdut.xtia.xq4n1.t)=4.531
+ v(xdut.xtia.xq4n2.t)=4.531 v(xdut.xtia.xq4p1.t)=4.531 v(xdut.xtia.xq4p2.t)=4.531
+ v(xdut.xtia.xq5n1.t)=6.433 v(xdut.xtia.xq5n2.t)=6.433 v(xdut.xtia.xq5p1.t)=6.433
+ v(xdut.xtia.xq5p2.t)=6.433
