* starting levels of md_sine's operating point in the chain
* The operating point has several high-impedance loops through vcm, so its search
* starts near the working levels.
.nodeset v(xdut.xsine.vcm)={vdd/2-0.05} v(xdut.xsine.k3)={0.74*vdd} v(xdut.xsine.k1)={0.24*vdd}
.nodeset v(xdut.vsh)={vdd-0.55} v(xdut.xsine.x)={vdd-0.6} v(xdut.xsine.vr)={vdd-1.3} v(xdut.xsine.pu)={vdd}
.nodeset v(xdut.xsine.vbp)={vdd-1.15} v(xdut.xsine.vbc)={vdd-1.65} v(xdut.xsine.nb)=0.8 v(xdut.xsine.pdp)=0
