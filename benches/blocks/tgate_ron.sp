tgate_ron
* SUPPLY AND CLOCKS
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VOFF off 0 0
VOFFB offb 0 {vdd}

* SWITCHES UNDER TEST
VAIN ain 0 0.65
VDIN bin_src ain 10m
VSIN bin_src bin 0
XIN ain bin en enb vdd 0 goaz_tg_in

VAAZ aaz 0 0.85
VDAZ baz_src aaz 10m
VSAZ baz_src baz 0
XAZ aaz baz en enb vdd 0 goaz_tg_az

VACM acm 0 0.9
VDCM bcm_src acm 10m
VSCM bcm_src bcm 0
XCM acm bcm en enb vdd 0 goaz_tg_cm

VAFB afb 0 0.4
VDFB bfb_src afb 10m
VSFB bfb_src bfb 0
XFB afb bfb en enb vdd 0 goaz_tg_fb

VASM asm 0 0.2
VDSM bsm_src asm 10m
VSSM bsm_src bsm 0
XSM asm bsm en enb vdd 0 goaz_tg_sm

* OPEN AUTO-ZERO SWITCH
VAOF aof 0 1.0
VSOF boff 0 0.9
XOF aof boff off offb vdd 0 goaz_tg_az

.control
set num_threads=1

dc VAIN 0.65 1.15 0.05
let ron_in = vecmax(10m/abs(i(VSIN)))
print ron_in

dc VAAZ 0.85 0.95 0.05
let ron_az = vecmax(10m/abs(i(VSAZ)))
print ron_az

dc VACM 0.9 0.9 0.05
let ron_cm = vecmax(10m/abs(i(VSCM)))
print ron_cm

dc VAFB 0.4 1.4 0.05
let ron_fb = vecmax(10m/abs(i(VSFB)))
print ron_fb

dc VASM 0.2 1.5 0.05
let ron_sm = vecmax(10m/abs(i(VSSM)))
print ron_sm

* Both directions, with the top plate held at 0.9 V.
dc VAOF 0.8 1.0 0.2
let ioff_az_pa = vecmax(abs(i(VSOF)))*1e12
print ioff_az_pa
.endc
.end
