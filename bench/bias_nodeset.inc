* Running state of the bias core in instance xfe, a start for the operating-point search only
.nodeset v(xfe.xbias.ztat)={vdd - 1.36} v(xfe.xbias.ptat)={vdd - 1.17} v(xfe.xbias.core_a)=0.89 v(xfe.xbias.core_b)=0.89
