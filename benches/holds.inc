* PINS FOR THE AC OPERATING POINT
* The capacitor-only nodes (top plates, CMFB control, coupled gates) have no DC value of their own,
* and the high-impedance nodes around them turn any error into a rail. So after the transient every
* node below is pinned to its last transient voltage through 1 TH, which is a short at DC and more than
* 600 Gohm above 100 Hz. During the transient the pins are open (r_pin = 1e15).
.param r_pin=1e15
.param pin1=0.9 pin2=0.9 pin3=0.65 pin4=0.65 pin5=0.9 pin6=0.9 pin7=0.65 pin8=0.65 pin9=0.7 pin10=0.7 pin11=0.4 pin12=0.4 pin13=0.7 pin14=0.7 pin15=0.65 pin16=0.65 pin17=0.65 pin18=0.65 pin19=0.7 pin20=0.7
vpin1 pin_source1 0 dc {pin1}
lpin1 pin_source1 pin_coil1 1t
rpin1 pin_coil1 outp {r_pin}
vpin2 pin_source2 0 dc {pin2}
lpin2 pin_source2 pin_coil2 1t
rpin2 pin_coil2 outn {r_pin}
vpin3 pin_source3 0 dc {pin3}
lpin3 pin_source3 pin_coil3 1t
rpin3 pin_coil3 xdut.x1 {r_pin}
vpin4 pin_source4 0 dc {pin4}
lpin4 pin_source4 pin_coil4 1t
rpin4 pin_coil4 xdut.x2 {r_pin}
vpin5 pin_source5 0 dc {pin5}
lpin5 pin_source5 pin_coil5 1t
rpin5 pin_coil5 xdut.tp {r_pin}
vpin6 pin_source6 0 dc {pin6}
lpin6 pin_source6 pin_coil6 1t
rpin6 pin_coil6 xdut.tn {r_pin}
vpin7 pin_source7 0 dc {pin7}
lpin7 pin_source7 pin_coil7 1t
rpin7 pin_coil7 xdut.cmo {r_pin}
vpin8 pin_source8 0 dc {pin8}
lpin8 pin_source8 pin_coil8 1t
rpin8 pin_coil8 cmtc {r_pin}
vpin9 pin_source9 0 dc {pin9}
lpin9 pin_source9 pin_coil9 1t
rpin9 pin_coil9 xdut.xota.gp1l {r_pin}
vpin10 pin_source10 0 dc {pin10}
lpin10 pin_source10 pin_coil10 1t
rpin10 pin_coil10 xdut.xota.gp1r {r_pin}
vpin11 pin_source11 0 dc {pin11}
lpin11 pin_source11 pin_coil11 1t
rpin11 pin_coil11 xdut.xota.gpcl {r_pin}
vpin12 pin_source12 0 dc {pin12}
lpin12 pin_source12 pin_coil12 1t
rpin12 pin_coil12 xdut.xota.gpcr {r_pin}
vpin13 pin_source13 0 dc {pin13}
lpin13 pin_source13 pin_coil13 1t
rpin13 pin_coil13 xdut.xota.gp2l {r_pin}
vpin14 pin_source14 0 dc {pin14}
lpin14 pin_source14 pin_coil14 1t
rpin14 pin_coil14 xdut.xota.gp2r {r_pin}
vpin15 pin_source15 0 dc {pin15}
lpin15 pin_source15 pin_coil15 1t
rpin15 pin_coil15 xdut.xota.gta {r_pin}
vpin16 pin_source16 0 dc {pin16}
lpin16 pin_source16 pin_coil16 1t
rpin16 pin_coil16 xdut.xota.gtb {r_pin}
vpin17 pin_source17 0 dc {pin17}
lpin17 pin_source17 pin_coil17 1t
rpin17 pin_coil17 xdut.xota.gna {r_pin}
vpin18 pin_source18 0 dc {pin18}
lpin18 pin_source18 pin_coil18 1t
rpin18 pin_coil18 xdut.xota.gnb {r_pin}
vpin19 pin_source19 0 dc {pin19}
lpin19 pin_source19 pin_coil19 1t
rpin19 pin_coil19 xdut.xota.gpa {r_pin}
vpin20 pin_source20 0 dc {pin20}
lpin20 pin_source20 pin_coil20 1t
rpin20 pin_coil20 xdut.xota.gpb {r_pin}

* LOOP BREAKS
* The stage's AOP and AON (core outputs) reach OUTP and OUTN, and the first-stage CMFB's CMTC reaches
* the tail gate CMTG, only through these sources.
vinjp outp aop dc 0 ac 0
vinjn outn aon dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
vinjt cmtg cmtc dc 0 ac 0
iinjt 0 cmtg dc 0 ac 0
