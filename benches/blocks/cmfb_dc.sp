cmfb_dc: goaz_cmfb operating point, loop factors and convergence over 20 fast samples
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/cmfb.spice
.include ../../spice/bias.spice
.include ../../spice/tgate.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vsink sinkd 0 0.9

* BIAS
Iref vdd iref {iref}
Rref vdd iref 10meg
Vmode mode0 0 {vdd}
Rmode mode0 mode 100
Vmodeb modeb0 0 0
Rmodeb modeb0 modeb 100
Xbias vdd 0 iref mode modeb vbn vbp vbpc ibnc goaz_bias
XL1 ibnc ibnc stackm 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL2 stackm stackm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vvcm vcm0 0 {vcm}
Rvcm vcm0 vcm 100

* OUTPUTS AND FIRST-STAGE OUTPUTS
* Differential parts of 0.5 V on the outputs and 40 mV on X check that the sense pairs reject them.
* Both common modes step 50 mV at 3520 ns, tick 12 of sample 18.
Vcmstep cmstep 0 pwl(0 0 3520n 0 3520.2n 0.05)
Boutp outp0 0 v = v(vcm0) + 0.25 + v(cmstep)
Boutn outn0 0 v = v(vcm0) - 0.25 + v(cmstep)
Routp outp0 outp 1k
Routn outn0 outn 1k
Bx1 x10 0 v = v(vbn) + 0.02 + v(cmstep)
Bx2 x20 0 v = v(vbn) - 0.02 + v(cmstep)
Rx1 x10 x1 1k
Rx2 x20 x2 1k

* PHASES
Vp1 p10 0 pulse(0 {vdd} 0 0.2n 0.2n 89.8n 200n)
Vp1b p1b0 0 pulse({vdd} 0 0 0.2n 0.2n 89.8n 200n)
Vp2 p20 0 pulse(0 {vdd} 100n 0.2n 0.2n 89.8n 200n)
Vp2b p2b0 0 pulse({vdd} 0 100n 0.2n 0.2n 89.8n 200n)
Vpre pre0 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
Vpreb preb0 0 pwl(0 0 400n 0 400.2n {vdd})
Rp1 p10 p1 100
Rp1b p1b0 p1b 100
Rp2 p20 p2 100
Rp2b p2b0 p2b 100
Rpre pre0 pre 100
Rpreb preb0 preb 100

* DEVICE UNDER TEST
Xcmfb vdd 0 outp outn x1 x2 cmo cmt vcm vbn p1 p1b p2 p2b pre preb goaz_cmfb

* GATE LOADS
XMSP sinkd cmo 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMSN sinkd cmo 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMTL sinkd cmt 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save v(cmo) v(cmt) v(vbn)
tran 0.1n 4u

* OPERATING POINT
* Values are taken over 4 ns just before P2 falls. Sample 17 ends before the step.
let cmo_end = v(cmo) - v(vbn)
let cmt_end = v(cmt) - v(vbn)
let wlast = (time ge 3385n) * (time lt 3389n)
let cmo_err_mv = 1e3 * mean(cmo_end * wlast) / mean(wlast)
let cmt_err_mv = 1e3 * mean(cmt_end * wlast) / mean(wlast)
echo "cmo_err_mv = $&cmo_err_mv"
echo "cmt_err_mv = $&cmt_err_mv"

* LOOP FACTORS
let wpre = (time ge 3515n) * (time lt 3519n)
let wpost = (time ge 3585n) * (time lt 3589n)
let k_out = (mean(v(cmo) * wpost) / mean(wpost) - mean(v(cmo) * wpre) / mean(wpre)) / 0.05
let k_x = (mean(v(cmt) * wpost) / mean(wpost) - mean(v(cmt) * wpre) / mean(wpre)) / 0.05
echo "k_out = $&k_out"
echo "k_x = $&k_x"

* CONVERGENCE
* n_conv is the last of samples 1 to 17 whose end-of-P2 value of CMO - VBN is more than 1 mV from that of
* sample 17. CMO is taken against VBN because the preset switches load VBN while they fight the X sources.
let final = cmo_err_mv / 1e3
let n_conv = 0
let k = 1
while k le 17
  let wk = (time ge (k * 200n - 15n)) * (time lt (k * 200n - 11n))
  let cmo_k = mean(cmo_end * wk) / mean(wk)
  if abs(cmo_k - final) gt 1m
    let n_conv = k
  end
  let k = k + 1
end
echo "n_conv = $&n_conv"
.endc
.end
