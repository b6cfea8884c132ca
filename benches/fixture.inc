* REFERENCES
vvcm vcm_source 0 dc {vcm}
rvcm vcm_source vcm 50
iiref vdd iref dc {iref}
riref vdd iref 10meg

* LOADS
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
