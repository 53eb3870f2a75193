* Node sets near the typical operating point of the TIA test path
* The npn13G2 thermal nodes (.t, in kelvin above ambient) are included, because
* Newton does not reach the fast_hot operating point without them.

.nodeset v(ifn)=1.268 v(ifp)=1.268 v(rfn)=1.264 v(rfp)=1.264 v(vcm)=1.264 v(vssl)=0.2462
+ v(xpath.sumn)=1.264 v(xpath.sump)=1.264 v(xpath.vbleed)=2.21 v(xpath.vcasc)=2.091
+ v(xpath.vfcasc)=2.949 v(xpath.vg0)=2.395 v(xpath.vsink)=1.063 v(xpath.vtail)=0.9008
+ v(xpath.xbias.am)=2.288 v(xpath.xbias.ao)=2.261 v(xpath.xbias.at)=1.033 v(xpath.xbias.ca)=0.7479
+ v(xpath.xbias.cb)=0.7457 v(xpath.xbias.cmd)=0.8017 v(xpath.xbias.cmx)=1.262
+ v(xpath.xbias.cr)=2.091 v(xpath.xbias.cr2)=1.991 v(xpath.xbias.ea)=0.05571
+ v(xpath.xbias.fc1)=2.287 v(xpath.xbias.fcb)=1.993 v(xpath.xbias.ffb)=2.81 v(xpath.xbias.fm)=2.282
+ v(xpath.xbias.fo)=2.551 v(xpath.xbias.fref)=2.806 v(xpath.xbias.ft)=1.628 v(xpath.xbias.gcm)=2.541
+ v(xpath.xbias.gx)=2.097 v(xpath.xbias.nb)=1.829 v(xpath.xbias.pg)=2.274 v(xpath.xbias.ra)=1.06
+ v(xpath.xbias.rb1)=1.28 v(xpath.xbias.rb2)=0.7451 v(xpath.xbias.rc)=2.097 v(xpath.xbias.rcb)=2.025
+ v(xpath.xbias.re)=0.4628 v(xpath.xbias.reg)=1.031 v(xpath.xbias.rf)=2.113 v(xpath.xbias.ro)=1.261
+ v(xpath.xbias.rref)=1.307 v(xpath.xbias.rrx)=0.992 v(xpath.xbias.rt)=2.2 v(xpath.xbias.rx)=1.187
+ v(xpath.xbias.sa)=2.306 v(xpath.xbias.sd)=2.315 v(xpath.xbias.sn)=0.7746 v(xpath.xbias.st)=0.3676
+ v(xpath.xbias.su)=0.01547 v(xpath.xbias.tap)=1.311 v(xpath.xbias.vd)=2.274 v(xpath.xbias.vr)=1.263
+ v(xpath.xbias.xq1a.t)=1.991e-08 v(xpath.xbias.xq1b.t)=1.991e-08 v(xpath.xbias.xq1c.t)=1.991e-08
+ v(xpath.xbias.xq1d.t)=1.991e-08 v(xpath.xbias.xq1e.t)=1.991e-08 v(xpath.xbias.xq1f.t)=1.991e-08
+ v(xpath.xbias.xq1g.t)=1.991e-08 v(xpath.xbias.xq1h.t)=1.991e-08 v(xpath.xbias.xq2.t)=1.715e-07
+ v(xpath.xbias.xqa.t)=1.03e-07 v(xpath.xbias.xqb1.t)=1.672e-07 v(xpath.xbias.xqb2.t)=1.672e-07
+ v(xpath.xbias.xqcm.t)=1.283e-06 v(xpath.xbias.xqf1.t)=1.299e-07
+ v(xpath.xbias.xqrc.t)=4.029e-06 v(xpath.xbias.xqrf.t)=3.827e-06 v(xpath.xbias.xqrg.t)=4.803e-06
+ v(xpath.xbias.xqrp.t)=1.193e-06 v(xpath.xbias.xqrr.t)=1.72e-07 v(xpath.xquad.g1)=3.564
+ v(xpath.xquad.g2)=3.564 v(xpath.xquad.g3)=1.264 v(xpath.xquad.g4)=1.264 v(xpath.xtia.cn)=2.1
+ v(xpath.xtia.cp)=2.1 v(xpath.xtia.dkn)=1.693 v(xpath.xtia.dkp)=1.693 v(xpath.xtia.fn)=2.118
+ v(xpath.xtia.fp)=2.118 v(xpath.xtia.tail)=0.4663 v(xpath.xtia.xn)=1.257 v(xpath.xtia.xp)=1.257
+ v(xpath.xtia.xq1n1.t)=1.47 v(xpath.xtia.xq1n2.t)=1.47 v(xpath.xtia.xq1n3.t)=1.47
+ v(xpath.xtia.xq1n4.t)=1.47 v(xpath.xtia.xq1n5.t)=1.47 v(xpath.xtia.xq1n6.t)=1.47
+ v(xpath.xtia.xq1p1.t)=1.47 v(xpath.xtia.xq1p2.t)=1.47 v(xpath.xtia.xq1p3.t)=1.47
+ v(xpath.xtia.xq1p4.t)=1.47 v(xpath.xtia.xq1p5.t)=1.47 v(xpath.xtia.xq1p6.t)=1.47
+ v(xpath.xtia.xq2n1.t)=4.697 v(xpath.xtia.xq2n2.t)=4.697 v(xpath.xtia.xq2p1.t)=4.697
+ v(xpath.xtia.xq2p2.t)=4.697 v(xpath.xtia.xq4n1.t)=4.531 v(xpath.xtia.xq4n2.t)=4.531
+ v(xpath.xtia.xq4p1.t)=4.531 v(xpath.xtia.xq4p2.t)=4.531 v(xpath.xtia.xq5n1.t)=6.433
+ v(xpath.xtia.xq5n2.t)=6.433 v(xpath.xtia.xq5p1.t)=6.433 v(xpath.xtia.xq5p2.t)=6.433
