* Node sets near the typical operating point of the TIA test path
* The npn13G2 thermal nodes (.t, in kelvin above ambient) are included, because
* Newton does not reach the fast_hot operating point without them. The typical
* values fail at ff, 3.6 V, -40 C with the tightened tolerances of tia_twotone,
* and at ss, 3.0 V, 90 C with the usual ones. So above a 3.45 V supply the
* values are those of ff, 3.6 V, -40 C, which converge at 90 C as well, and
* below 3.25 V those of slow_cold, which converge at ss and ff, 3.0 V, 90 C.

.nodeset v(ifn)={vdd < 3.25 ? 1.221 : (vdd > 3.45 ? 1.216 : 1.268)}
+ v(ifp)={vdd < 3.25 ? 1.221 : (vdd > 3.45 ? 1.216 : 1.268)}
+ v(rfn)={vdd < 3.25 ? 1.213 : (vdd > 3.45 ? 1.21 : 1.264)}
+ v(rfp)={vdd < 3.25 ? 1.213 : (vdd > 3.45 ? 1.21 : 1.264)}
+ v(vcm)={vdd < 3.25 ? 1.213 : (vdd > 3.45 ? 1.209 : 1.264)}
+ v(vssl)={vdd < 3.25 ? 0.03214 : (vdd > 3.45 ? 0.571 : 0.2462)}
+ v(xpath.sumn)={vdd < 3.25 ? 1.214 : (vdd > 3.45 ? 1.21 : 1.264)}
+ v(xpath.sump)={vdd < 3.25 ? 1.214 : (vdd > 3.45 ? 1.21 : 1.264)}
+ v(xpath.vbleed)={vdd < 3.25 ? 1.864 : (vdd > 3.45 ? 2.556 : 2.21)}
+ v(xpath.vcasc)={vdd < 3.25 ? 2.114 : (vdd > 3.45 ? 2.105 : 2.091)}
+ v(xpath.vfcasc)={vdd > 3.45 ? 2.965 : 2.949}
+ v(xpath.vg0)={vdd < 3.25 ? 2.361 : (vdd > 3.45 ? 2.22 : 2.395)}
+ v(xpath.vsink)={vdd < 3.25 ? 1.092 : (vdd > 3.45 ? 1.017 : 1.063)}
+ v(xpath.vtail)={vdd < 3.25 ? 0.9536 : (vdd > 3.45 ? 0.8747 : 0.9008)}
+ v(xpath.xbias.am)={vdd < 3.25 ? 1.923 : (vdd > 3.45 ? 2.608 : 2.288)}
+ v(xpath.xbias.ao)={vdd < 3.25 ? 1.894 : (vdd > 3.45 ? 2.61 : 2.261)}
+ v(xpath.xbias.at)={vdd < 3.25 ? 0.9959 : (vdd > 3.45 ? 1.074 : 1.033)}
+ v(xpath.xbias.ca)={vdd < 3.25 ? 0.8177 : (vdd > 3.45 ? 0.8145 : 0.7479)}
+ v(xpath.xbias.cb)={vdd < 3.25 ? 0.8177 : (vdd > 3.45 ? 0.8109 : 0.7457)}
+ v(xpath.xbias.cmd)={vdd < 3.25 ? 0.8612 : (vdd > 3.45 ? 0.8536 : 0.8017)}
+ v(xpath.xbias.cmx)={vdd < 3.25 ? 1.214 : (vdd > 3.45 ? 1.209 : 1.262)}
+ v(xpath.xbias.cr)={vdd < 3.25 ? 2.114 : (vdd > 3.45 ? 2.105 : 2.091)}
+ v(xpath.xbias.cr2)={vdd < 3.25 ? 2.02 : (vdd > 3.45 ? 2.01 : 1.991)}
+ v(xpath.xbias.ea)={vdd < 3.25 ? 0.04282 : (vdd > 3.45 ? 0.0428 : 0.05571)}
+ v(xpath.xbias.fc1)={vdd < 3.25 ? 2.347 : (vdd > 3.45 ? 2.33 : 2.287)}
+ v(xpath.xbias.fcb)={vdd < 3.25 ? 2.022 : (vdd > 3.45 ? 2.009 : 1.993)}
+ v(xpath.xbias.ffb)={vdd > 3.45 ? 2.823 : 2.81}
+ v(xpath.xbias.fm)={vdd < 3.25 ? 1.917 : (vdd > 3.45 ? 2.602 : 2.282)}
+ v(xpath.xbias.fo)={vdd < 3.25 ? 2.084 : (vdd > 3.45 ? 2.868 : 2.551)}
+ v(xpath.xbias.fref)={vdd > 3.45 ? 2.82 : 2.806}
+ v(xpath.xbias.ft)={vdd < 3.25 ? 1.572 : (vdd > 3.45 ? 1.675 : 1.628)}
+ v(xpath.xbias.gcm)={vdd < 3.25 ? 2.492 : (vdd > 3.45 ? 2.393 : 2.541)}
+ v(xpath.xbias.gx)={vdd < 3.25 ? 2.133 : (vdd > 3.45 ? 1.991 : 2.097)}
+ v(xpath.xbias.nb)={vdd < 3.25 ? 1.946 : (vdd > 3.45 ? 1.848 : 1.829)}
+ v(xpath.xbias.pg)={vdd < 3.25 ? 1.947 : (vdd > 3.45 ? 2.633 : 2.274)}
+ v(xpath.xbias.ra)={vdd > 3.45 ? 0.9791 : 1.06}
+ v(xpath.xbias.rb1)={vdd < 3.25 ? 1.226 : (vdd > 3.45 ? 1.228 : 1.28)}
+ v(xpath.xbias.rb2)={vdd < 3.25 ? 0.8172 : (vdd > 3.45 ? 0.8107 : 0.7451)}
+ v(xpath.xbias.rc)={vdd < 3.25 ? 2.108 : 2.097}
+ v(xpath.xbias.rcb)={vdd < 3.25 ? 2.044 : (vdd > 3.45 ? 2.039 : 2.025)}
+ v(xpath.xbias.re)={vdd < 3.25 ? 0.3503 : (vdd > 3.45 ? 0.3533 : 0.4628)}
+ v(xpath.xbias.reg)={vdd < 3.25 ? 1.944 : (vdd > 3.45 ? 0.915 : 1.031)}
+ v(xpath.xbias.rf)={vdd < 3.25 ? 2.058 : (vdd > 3.45 ? 2.079 : 2.113)}
+ v(xpath.xbias.ro)={vdd < 3.25 ? 1.213 : (vdd > 3.45 ? 1.209 : 1.261)}
+ v(xpath.xbias.rref)={vdd < 3.25 ? 1.092 : (vdd > 3.45 ? 1.624 : 1.307)}
+ v(xpath.xbias.rrx)={vdd < 3.25 ? 0.85 : (vdd > 3.45 ? 1.382 : 0.992)}
+ v(xpath.xbias.rt)={vdd < 3.25 ? 2.041 : (vdd > 3.45 ? 2.481 : 2.2)}
+ v(xpath.xbias.rx)={vdd < 3.25 ? 1.147 : (vdd > 3.45 ? 1.153 : 1.187)}
+ v(xpath.xbias.sa)={vdd < 3.25 ? 1.942 : (vdd > 3.45 ? 2.623 : 2.306)}
+ v(xpath.xbias.sd)={vdd < 3.25 ? 2.014 : (vdd > 3.45 ? 2.551 : 2.315)}
+ v(xpath.xbias.sn)={vdd < 3.25 ? 0.8059 : (vdd > 3.45 ? 0.7225 : 0.7746)}
+ v(xpath.xbias.st)={vdd < 3.25 ? 0.2762 : (vdd > 3.45 ? 0.3435 : 0.3676)}
+ v(xpath.xbias.su)={vdd > 3.45 ? 0.04032 : 0.01547}
+ v(xpath.xbias.tap)={vdd < 3.25 ? 1.067 : (vdd > 3.45 ? 1.628 : 1.311)}
+ v(xpath.xbias.vd)={vdd < 3.25 ? 1.916 : (vdd > 3.45 ? 2.599 : 2.274)}
+ v(xpath.xbias.vr)={vdd < 3.25 ? 1.185 : (vdd > 3.45 ? 1.188 : 1.263)}
+ v(xpath.xbias.xq1a.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq1b.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq1c.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq1d.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq1e.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq1f.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq1g.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq1h.t)={vdd < 3.25 ? 1.573e-08 : 1.991e-08}
+ v(xpath.xbias.xq2.t)={vdd < 3.25 ? 1.324e-07 : (vdd > 3.45 ? 1.608e-07 : 1.715e-07)}
+ v(xpath.xbias.xqa.t)={vdd > 3.45 ? 1.197e-07 : 1.03e-07}
+ v(xpath.xbias.xqb1.t)={vdd < 3.25 ? 1.288e-07 : 1.672e-07}
+ v(xpath.xbias.xqb2.t)={vdd < 3.25 ? 1.288e-07 : 1.672e-07}
+ v(xpath.xbias.xqcm.t)={vdd < 3.25 ? 9.694e-07 : (vdd > 3.45 ? 1.182e-06 : 1.283e-06)}
+ v(xpath.xbias.xqf1.t)=1.299e-07
+ v(xpath.xbias.xqrc.t)={vdd < 3.25 ? 3.561e-06 : (vdd > 3.45 ? 4.317e-06 : 4.029e-06)}
+ v(xpath.xbias.xqrf.t)={vdd < 3.25 ? 3.045e-06 : 3.827e-06}
+ v(xpath.xbias.xqrg.t)={vdd < 3.25 ? 3.393e-06 : (vdd > 3.45 ? 6.764e-06 : 4.803e-06)}
+ v(xpath.xbias.xqrp.t)={vdd < 3.25 ? 1.1e-06 : (vdd > 3.45 ? 1.364e-06 : 1.193e-06)}
+ v(xpath.xbias.xqrr.t)={vdd < 3.25 ? 1.331e-07 : (vdd > 3.45 ? 1.61e-07 : 1.72e-07)}
+ v(xpath.xquad.g1)={vdd < 3.25 ? 3.513 : (vdd > 3.45 ? 3.509 : 3.564)}
+ v(xpath.xquad.g2)={vdd < 3.25 ? 3.513 : (vdd > 3.45 ? 3.509 : 3.564)}
+ v(xpath.xquad.g3)={vdd < 3.25 ? 1.213 : (vdd > 3.45 ? 1.209 : 1.264)}
+ v(xpath.xquad.g4)={vdd < 3.25 ? 1.213 : (vdd > 3.45 ? 1.209 : 1.264)}
+ v(xpath.xtia.cn)={vdd < 3.25 ? 2.113 : 2.1} v(xpath.xtia.cp)={vdd < 3.25 ? 2.113 : 2.1}
+ v(xpath.xtia.dkn)={vdd < 3.25 ? 1.526 : (vdd > 3.45 ? 1.62 : 1.693)}
+ v(xpath.xtia.dkp)={vdd < 3.25 ? 1.526 : (vdd > 3.45 ? 1.62 : 1.693)}
+ v(xpath.xtia.fn)={vdd < 3.25 ? 2.06 : (vdd > 3.45 ? 2.086 : 2.118)}
+ v(xpath.xtia.fp)={vdd < 3.25 ? 2.06 : (vdd > 3.45 ? 2.086 : 2.118)}
+ v(xpath.xtia.tail)={vdd < 3.25 ? 0.3512 : (vdd > 3.45 ? 0.3557 : 0.4663)}
+ v(xpath.xtia.xn)={vdd < 3.25 ? 1.221 : (vdd > 3.45 ? 1.223 : 1.257)}
+ v(xpath.xtia.xp)={vdd < 3.25 ? 1.221 : (vdd > 3.45 ? 1.223 : 1.257)}
+ v(xpath.xtia.xq1n1.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1n2.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1n3.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1n4.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1n5.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1n6.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1p1.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1p2.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1p3.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1p4.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1p5.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq1p6.t)={vdd < 3.25 ? 1.354 : (vdd > 3.45 ? 1.67 : 1.47)}
+ v(xpath.xtia.xq2n1.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.697)}
+ v(xpath.xtia.xq2n2.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.697)}
+ v(xpath.xtia.xq2p1.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.697)}
+ v(xpath.xtia.xq2p2.t)={vdd < 3.25 ? 4.163 : (vdd > 3.45 ? 5.052 : 4.697)}
+ v(xpath.xtia.xq4n1.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.531)}
+ v(xpath.xtia.xq4n2.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.531)}
+ v(xpath.xtia.xq4p1.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.531)}
+ v(xpath.xtia.xq4p2.t)={vdd < 3.25 ? 3.847 : (vdd > 3.45 ? 4.897 : 4.531)}
+ v(xpath.xtia.xq5n1.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.433)}
+ v(xpath.xtia.xq5n2.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.433)}
+ v(xpath.xtia.xq5p1.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.433)}
+ v(xpath.xtia.xq5p2.t)={vdd < 3.25 ? 4.405 : (vdd > 3.45 ? 8.734 : 6.433)}
