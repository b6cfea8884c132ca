* HOLDS FOR THE AC OPERATING POINT
* These nodes touch only capacitors and open switches. During the transient every resistor here is
* open (r_off). After it the holds become 10 Mohm and their sources are set so that each node keeps its
* last transient voltage. TP, TN, CMO and CMT also get 10 Gohm beside their capacitors, which closes the
* differential and common-mode loops at DC. Without that the solver can settle in the state with the
* core's inputs and outputs at ground. The holds add a pole near 20 kHz, far below every crossover.
.param r_off=1e15
vh1 h1 0 dc {vcm}
rh1 xdut.tp h1 {r_off}
rc1 xdut.tp xdut.bfp {r_off}
vh2 h2 0 dc {vcm}
rh2 xdut.tn h2 {r_off}
rc2 xdut.tn xdut.bfn {r_off}
vh3 h3 0 dc 0.65
rh3 xdut.cmo h3 {r_off}
rc3p xdut.cmo outp {r_off}
rc3n xdut.cmo outn {r_off}
vh4 h4 0 dc 0.65
rh4 xdut.cmt h4 {r_off}
rc4p xdut.cmt xdut.x1 {r_off}
rc4n xdut.cmt xdut.x2 {r_off}
vh5 h5 0 dc 0.7
rh5 xdut.xota.gp1l h5 {r_off}
vh6 h6 0 dc 0.7
rh6 xdut.xota.gp1r h6 {r_off}
vh7 h7 0 dc 0.4
rh7 xdut.xota.gpcl h7 {r_off}
vh8 h8 0 dc 0.4
rh8 xdut.xota.gpcr h8 {r_off}
vh9 h9 0 dc 0.7
rh9 xdut.xota.gp2l h9 {r_off}
vh10 h10 0 dc 0.7
rh10 xdut.xota.gp2r h10 {r_off}
vh11 h11 0 dc 0.65
rh11 xdut.xota.gta h11 {r_off}
vh12 h12 0 dc 0.65
rh12 xdut.xota.gtb h12 {r_off}
vh13 h13 0 dc 0.65
rh13 xdut.xota.xnest.gna h13 {r_off}
vh14 h14 0 dc 0.65
rh14 xdut.xota.xnest.gnb h14 {r_off}
vh15 h15 0 dc 0.7
rh15 xdut.xota.xnest.gpa h15 {r_off}
vh16 h16 0 dc 0.7
rh16 xdut.xota.xnest.gpb h16 {r_off}

* LOOP BREAK
* The stage's AOP and AON (core outputs) reach OUTP and OUTN only through these sources.
vinjp outp aop dc 0 ac 0
vinjn outn aon dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
