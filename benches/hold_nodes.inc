set pinned = ( outp outn xdut.x1 xdut.x2 xdut.tp xdut.tn xdut.cmo cmtc xdut.xota.gp1l xdut.xota.gp1r xdut.xota.gpcl xdut.xota.gpcr xdut.xota.gp2l xdut.xota.gp2r xdut.xota.gta xdut.xota.gtb xdut.xota.gna xdut.xota.gnb xdut.xota.gpa xdut.xota.gpb )
set watched = ( aop aon xdut.xota.tail xdut.xota.d1 xdut.xota.d2 xdut.xota.pc1a xdut.xota.pc2a )
