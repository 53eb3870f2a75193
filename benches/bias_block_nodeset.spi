* Node sets near the operating point of the bias block
* Below a 3.25 V supply the values are those of slow_cold, where the rail
* regulator is in dropout, and above it those of tt. The npn13G2 thermal
* nodes (.t, in kelvin above ambient) are included, because Newton does not
* reach the fast_hot operating point without them.

.nodeset v(vbleed)={vdd < 3.25 ? 1.864 : 2.21} v(vcasc)={vdd < 3.25 ? 2.113 : 2.091}
+ v(vcm)={vdd < 3.25 ? 1.212 : 1.264} v(vfcasc)={vdd < 3.25 ? 2.953 : 2.949}
+ v(vg0)={vdd < 3.25 ? 2.361 : 2.395} v(vsink)={vdd < 3.25 ? 1.092 : 1.063}
+ v(vssl)={vdd < 3.25 ? 0.03034 : 0.2459} v(vtail)={vdd < 3.25 ? 0.9536 : 0.9008}
+ v(xbias.am)={vdd < 3.25 ? 1.923 : 2.288} v(xbias.ao)={vdd < 3.25 ? 1.894 : 2.261}
+ v(xbias.at)={vdd < 3.25 ? 0.9956 : 1.034} v(xbias.ca)={vdd < 3.25 ? 0.8177 : 0.7479}
+ v(xbias.cb)={vdd < 3.25 ? 0.8177 : 0.7457} v(xbias.cmd)={vdd < 3.25 ? 0.8612 : 0.8017}
+ v(xbias.cmx)={vdd < 3.25 ? 1.214 : 1.262} v(xbias.cr)={vdd < 3.25 ? 2.114 : 2.091}
+ v(xbias.cr2)={vdd < 3.25 ? 2.02 : 1.991} v(xbias.ea)={vdd < 3.25 ? 0.04282 : 0.05571}
+ v(xbias.fc1)={vdd < 3.25 ? 2.347 : 2.287} v(xbias.fcb)={vdd < 3.25 ? 2.022 : 1.993}
+ v(xbias.ffb)={vdd < 3.25 ? 2.813 : 2.81} v(xbias.fm)={vdd < 3.25 ? 1.917 : 2.282}
+ v(xbias.fo)={vdd < 3.25 ? 2.084 : 2.553} v(xbias.fref)={vdd < 3.25 ? 2.81 : 2.806}
+ v(xbias.ft)={vdd < 3.25 ? 1.572 : 1.628} v(xbias.gcm)={vdd < 3.25 ? 2.492 : 2.541}
+ v(xbias.gx)={vdd < 3.25 ? 2.133 : 2.097} v(xbias.monitor)={vdd < 3.25 ? 0.836 : 1.035}
+ v(xbias.monitorcol)={vdd < 3.25 ? 0.8284 : 1.023} v(xbias.nb)={vdd < 3.25 ? 1.946 : 1.829}
+ v(xbias.pg)={vdd < 3.25 ? 1.947 : 2.274} v(xbias.pushbase)={vdd < 3.25 ? 0.8352 : 0.9962}
+ v(xbias.pushcasc)={vdd < 3.25 ? 1.973 : 2.142}
+ v(xbias.pushcasclow)={vdd < 3.25 ? 0.8203 : 0.9741}
+ v(xbias.pushcol)={vdd < 3.25 ? 1.086 : 1.314} v(xbias.pushmirror)={vdd < 3.25 ? 1.654 : 1.859}
+ v(xbias.pushref)={vdd < 3.25 ? 0.8287 : 0.9871} v(xbias.ra)={vdd < 3.25 ? 1.051 : 1.06}
+ v(xbias.rb1)={vdd < 3.25 ? 1.226 : 1.28} v(xbias.rb2)={vdd < 3.25 ? 0.8172 : 0.7451}
+ v(xbias.rc)={vdd < 3.25 ? 2.108 : 2.097} v(xbias.rcb)={vdd < 3.25 ? 2.044 : 2.025}
+ v(xbias.rd)={vdd < 3.25 ? 2.427 : 2.511} v(xbias.re)={vdd < 3.25 ? 0.3503 : 0.4628}
+ v(xbias.reg)={vdd < 3.25 ? 1.941 : 1.018} v(xbias.rf)={vdd < 3.25 ? 2.058 : 2.113}
+ v(xbias.rg)={vdd < 3.25 ? 2.933 : 2.926} v(xbias.ro)={vdd < 3.25 ? 1.213 : 1.261}
+ v(xbias.rref)={vdd < 3.25 ? 1.09 : 1.306} v(xbias.rrx)={vdd < 3.25 ? 0.8482 : 0.9918}
+ v(xbias.rt)={vdd < 3.25 ? 2.039 : 2.2} v(xbias.rx)={vdd < 3.25 ? 1.147 : 1.187}
+ v(xbias.sa)={vdd < 3.25 ? 1.942 : 2.306} v(xbias.sd)={vdd < 3.25 ? 2.014 : 2.315}
+ v(xbias.sense)={vdd < 3.25 ? 1.724 : 2.055} v(xbias.sensegate)={vdd < 3.25 ? 0.836 : 1.035}
+ v(xbias.senseref)={vdd < 3.25 ? 0.8389 : 1.05} v(xbias.sn)={vdd < 3.25 ? 0.8059 : 0.7746}
+ v(xbias.st)={vdd < 3.25 ? 0.2762 : 0.3676} v(xbias.su)=0.01547
+ v(xbias.tap)={vdd < 3.25 ? 1.066 : 1.311} v(xbias.vd)={vdd < 3.25 ? 1.916 : 2.274}
+ v(xbias.vr)={vdd < 3.25 ? 1.185 : 1.263} v(xbias.xq1a.t)=1.991e-08 v(xbias.xq1b.t)=1.991e-08
+ v(xbias.xq1c.t)=1.991e-08 v(xbias.xq1d.t)=1.991e-08 v(xbias.xq1e.t)=1.991e-08
+ v(xbias.xq1f.t)=1.991e-08 v(xbias.xq1g.t)=1.991e-08 v(xbias.xq1h.t)=1.991e-08
+ v(xbias.xq2.t)=1.715e-07 v(xbias.xqa.t)=1.03e-07 v(xbias.xqb1.t)=1.672e-07
+ v(xbias.xqb2.t)=1.672e-07 v(xbias.xqcm.t)=1.283e-06
+ v(xbias.xqf1.t)={vdd < 3.25 ? 1.241e-07 : 1.299e-07} v(xbias.xqrc.t)=4.029e-06
+ v(xbias.xqrf.t)=3.828e-06 v(xbias.xqrg.t)=4.803e-06 v(xbias.xqrp.t)=1.193e-06
+ v(xbias.xqrr.t)=1.72e-07
