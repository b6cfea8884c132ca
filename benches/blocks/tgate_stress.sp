tgate_stress
* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VVCM vcm_source 0 {vcm}
RVCM vcm_source vcm 50
VVBN vbn 0 0.55

* PHASES
* Fast-mode ticks of 10 ns. Reset holds PRE high to 400 ns, then eight samples of 200 ns follow.
VP1 p1_source 0 pulse(0 {vdd} 400n 200p 200p 89.8n 200n)
VP1E p1e_source 0 pulse(0 {vdd} 400n 200p 200p 79.8n 200n)
VP2 p2_source 0 pulse(0 {vdd} 500n 200p 200p 89.8n 200n)
VP1B p1b_source 0 pulse(0 {vdd} 410n 200p 200p 79.8n 200n)
VP2B p2b_source 0 pulse(0 {vdd} 510n 200p 200p 79.8n 200n)
VPR pr_source 0 pulse(0 {vdd} 400n 200p 200p 59.8n 200n)
VPRE pre_source 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
VMODE mode_source 0 {vdd}
RP1 p1_source p1 100
RP1E p1e_source p1e 100
RP2 p2_source p2 100
RP1B p1b_source p1b 100
RP2B p2b_source p2b 100
RPR pr_source pr 100
RPRE pre_source pre 100
RMODE mode_source mode 100

* DRIVERS AND BOOSTERS
XDRV vdd 0 p1 p1e p2 p1b p2b pr pre mode p1t p1c p1et p1ec p2t p2c p1bt p2bt prt prc pret prec modet modec goaz_drv
XBP1 p1l p1t p1c p1bt vcm vdd 0 goaz_boost
XBP2 p2l p2t p2c p2bt vcm vdd 0 goaz_boost

* INPUTS
* Steady full scale, alternation, then an over-range sample of each sign. Each input moves in the
* middle of the previous P2.
VINP inp_source 0 pwl(0 {vcm+0.25} 550n {vcm+0.25} 551n {vcm+0.25} 750n {vcm+0.25} 751n {vcm-0.25} 950n {vcm-0.25} 951n {vcm+0.25} 1150n {vcm+0.25} 1151n {vcm-0.25} 1350n {vcm-0.25} 1351n {vcm+0.5} 1550n {vcm+0.5} 1551n {vcm-0.5} 1750n {vcm-0.5} 1751n {vcm+0.25})
VINN inn_source 0 pwl(0 {vcm-0.25} 550n {vcm-0.25} 551n {vcm-0.25} 750n {vcm-0.25} 751n {vcm+0.25} 950n {vcm+0.25} 951n {vcm-0.25} 1150n {vcm-0.25} 1151n {vcm+0.25} 1350n {vcm+0.25} 1351n {vcm-0.5} 1550n {vcm-0.5} 1551n {vcm+0.5} 1750n {vcm+0.5} 1751n {vcm-0.25})
RINP inp_source inp 100
RINN inn_source inn 100

* OUTPUTS
* The op-amp is stood in for by a source behind 100 ohm. It holds the last output into tick 0, is back
* at VCM by tick 6 of the auto-zero as the stage is, and reaches twice the input by tick 13, short of
* the rails after an over-range sample.
VOUTP outp_source 0 pwl(0 {vcm} 405n {vcm} 460n {vcm} 500n {vcm} 530n {min(max(vcm+0.5,0.05),vdd-0.05)} 605n {min(max(vcm+0.5,0.05),vdd-0.05)} 660n {vcm} 700n {vcm} 730n {min(max(vcm+0.5,0.05),vdd-0.05)} 805n {min(max(vcm+0.5,0.05),vdd-0.05)} 860n {vcm} 900n {vcm} 930n {min(max(vcm-0.5,0.05),vdd-0.05)} 1005n {min(max(vcm-0.5,0.05),vdd-0.05)} 1060n {vcm} 1100n {vcm} 1130n {min(max(vcm+0.5,0.05),vdd-0.05)} 1205n {min(max(vcm+0.5,0.05),vdd-0.05)} 1260n {vcm} 1300n {vcm} 1330n {min(max(vcm-0.5,0.05),vdd-0.05)} 1405n {min(max(vcm-0.5,0.05),vdd-0.05)} 1460n {vcm} 1500n {vcm} 1530n {min(max(vcm+1,0.05),vdd-0.05)} 1605n {min(max(vcm+1,0.05),vdd-0.05)} 1660n {vcm} 1700n {vcm} 1730n {min(max(vcm-1,0.05),vdd-0.05)} 1805n {min(max(vcm-1,0.05),vdd-0.05)} 1860n {vcm} 1900n {vcm} 1930n {min(max(vcm+0.5,0.05),vdd-0.05)})
VOUTN outn_source 0 pwl(0 {vcm} 405n {vcm} 460n {vcm} 500n {vcm} 530n {min(max(vcm-0.5,0.05),vdd-0.05)} 605n {min(max(vcm-0.5,0.05),vdd-0.05)} 660n {vcm} 700n {vcm} 730n {min(max(vcm-0.5,0.05),vdd-0.05)} 805n {min(max(vcm-0.5,0.05),vdd-0.05)} 860n {vcm} 900n {vcm} 930n {min(max(vcm+0.5,0.05),vdd-0.05)} 1005n {min(max(vcm+0.5,0.05),vdd-0.05)} 1060n {vcm} 1100n {vcm} 1130n {min(max(vcm-0.5,0.05),vdd-0.05)} 1205n {min(max(vcm-0.5,0.05),vdd-0.05)} 1260n {vcm} 1300n {vcm} 1330n {min(max(vcm+0.5,0.05),vdd-0.05)} 1405n {min(max(vcm+0.5,0.05),vdd-0.05)} 1460n {vcm} 1500n {vcm} 1530n {min(max(vcm-1,0.05),vdd-0.05)} 1605n {min(max(vcm-1,0.05),vdd-0.05)} 1660n {vcm} 1700n {vcm} 1730n {min(max(vcm+1,0.05),vdd-0.05)} 1805n {min(max(vcm+1,0.05),vdd-0.05)} 1860n {vcm} 1900n {vcm} 1930n {min(max(vcm-0.5,0.05),vdd-0.05)})
ROUTP outp_source outp 100
ROUTN outn_source outn 100
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* SAMPLING NETWORK
* The top plates carry the op-amp input and wiring, and 2 kohm to VCM stands in for the virtual ground
* in P2. In P1 the auto-zero gate carries the current of that resistor, which opens a gap across it.
XCSP tp bsp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCFP tp bfp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCSN tn bsn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCFN tn bfn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
CTP tp 0 1.2p
CTN tn 0 1.2p
RTP tp vcm 2k
RTN tn vcm 2k
XINP1 inp bsp p1l p1c vdd 0 goaz_tg_in
XINP2 inp bfp p1l p1c vdd 0 goaz_tg_in
XINN1 inn bsn p1l p1c vdd 0 goaz_tg_in
XINN2 inn bfn p1l p1c vdd 0 goaz_tg_in
XCMP bsp vcm p2l p2c vdd 0 goaz_tg_cm
XCMN bsn vcm p2l p2c vdd 0 goaz_tg_cm
XFBP bfp outp p2t p2c p2bt vdd 0 goaz_tg_fb
XFBN bfn outn p2t p2c p2bt vdd 0 goaz_tg_fb
XAZP outp tp p1et p1ec p1bt gazp vdd 0 goaz_tg_az
XAZN outn tn p1et p1ec p1bt gazn vdd 0 goaz_tg_az

* COMMON-MODE REFRESH
* The output side of each refresh capacitor takes the auto-zero gate, its other switches the P2 line.
XROP outp robp gazp p1ec vdd 0 goaz_tg_sm
XRON outn robn gazn p1ec vdd 0 goaz_tg_sm
XRVP robp vcm p2l p2c vdd 0 goaz_tg_sm
XRVN robn vcm p2l p2c vdd 0 goaz_tg_sm
XRBP rotp vbn p2l p2c vdd 0 goaz_tg_sm
XRBN rotn vbn p2l p2c vdd 0 goaz_tg_sm
XCRP rotp robp sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCRN rotn robn sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XLSM1 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM2 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM3 vbn vbn p2l p2c vdd 0 goaz_tg_sm
XLSM4 vbn vbn p2l p2c vdd 0 goaz_tg_sm

* WIRE LOADS
CWP1L p1l 0 30f
CWP2L p2l 0 30f
CWP1T p1t 0 30f
CWP1C p1c 0 30f
CWP1ET p1et 0 30f
CWP1EC p1ec 0 30f
CWP2T p2t 0 30f
CWP2C p2c 0 30f
CWP1BT p1bt 0 30f
CWP2BT p2bt 0 30f
CWGAZP gazp 0 10f
CWGAZN gazn 0 10f

* STRESS PROBES
* Each probe reads the larger of gate to drain and gate to source of one device, and loads nothing.
* These are the devices with a terminal on a node lifted above VDD: the lines, the boost and doubler
* capacitor tops, the bootstrapped gates and the pass gates that follow them.
Bst_xbp1_xcharge st_xbp1_xcharge 0 v=max(abs(v(xbp1.charge_gate)-v(vdd)),abs(v(xbp1.charge_gate)-v(xbp1.top)))
Bst_xbp1_xd1 st_xbp1_xd1 0 v=max(abs(v(xbp1.charge_gate_b)-v(vdd)),abs(v(xbp1.charge_gate_b)-v(xbp1.charge_gate)))
Bst_xbp1_xd2 st_xbp1_xd2 0 v=max(abs(v(xbp1.charge_gate)-v(vdd)),abs(v(xbp1.charge_gate)-v(xbp1.charge_gate_b)))
Bst_xbp1_xstart1 st_xbp1_xstart1 0 v=max(abs(v(vdd)-v(vdd)),abs(v(vdd)-v(xbp1.charge_gate)))
Bst_xbp1_xstart2 st_xbp1_xstart2 0 v=max(abs(v(vdd)-v(vdd)),abs(v(vdd)-v(xbp1.charge_gate_b)))
Bst_xbp1_xhold st_xbp1_xhold 0 v=max(abs(v(p1l)-v(xbp1.top)),abs(v(p1l)-v(vdd)))
Bst_xbp1_xpass st_xbp1_xpass 0 v=max(abs(v(xbp1.pass_gate)-v(p1l)),abs(v(xbp1.pass_gate)-v(xbp1.top)))
Bst_xbp1_xpassoff st_xbp1_xpassoff 0 v=max(abs(v(p1l)-v(xbp1.pass_gate)),abs(v(p1l)-v(xbp1.top)))
Bst_xbp1_xpassprot st_xbp1_xpassprot 0 v=max(abs(v(vdd)-v(xbp1.pass_gate)),abs(v(vdd)-v(xbp1.pass_mid)))
Bst_xbp1_xprot st_xbp1_xprot 0 v=max(abs(v(vcm)-v(p1l)),abs(v(vcm)-v(xbp1.pull_mid)))
Bst_xbp2_xcharge st_xbp2_xcharge 0 v=max(abs(v(xbp2.charge_gate)-v(vdd)),abs(v(xbp2.charge_gate)-v(xbp2.top)))
Bst_xbp2_xd1 st_xbp2_xd1 0 v=max(abs(v(xbp2.charge_gate_b)-v(vdd)),abs(v(xbp2.charge_gate_b)-v(xbp2.charge_gate)))
Bst_xbp2_xd2 st_xbp2_xd2 0 v=max(abs(v(xbp2.charge_gate)-v(vdd)),abs(v(xbp2.charge_gate)-v(xbp2.charge_gate_b)))
Bst_xbp2_xstart1 st_xbp2_xstart1 0 v=max(abs(v(vdd)-v(vdd)),abs(v(vdd)-v(xbp2.charge_gate)))
Bst_xbp2_xstart2 st_xbp2_xstart2 0 v=max(abs(v(vdd)-v(vdd)),abs(v(vdd)-v(xbp2.charge_gate_b)))
Bst_xbp2_xhold st_xbp2_xhold 0 v=max(abs(v(p2l)-v(xbp2.top)),abs(v(p2l)-v(vdd)))
Bst_xbp2_xpass st_xbp2_xpass 0 v=max(abs(v(xbp2.pass_gate)-v(p2l)),abs(v(xbp2.pass_gate)-v(xbp2.top)))
Bst_xbp2_xpassoff st_xbp2_xpassoff 0 v=max(abs(v(p2l)-v(xbp2.pass_gate)),abs(v(p2l)-v(xbp2.top)))
Bst_xbp2_xpassprot st_xbp2_xpassprot 0 v=max(abs(v(vdd)-v(xbp2.pass_gate)),abs(v(vdd)-v(xbp2.pass_mid)))
Bst_xbp2_xprot st_xbp2_xprot 0 v=max(abs(v(vcm)-v(p2l)),abs(v(vcm)-v(xbp2.pull_mid)))
Bst_xazp_xboot_xcharge st_xazp_xboot_xcharge 0 v=max(abs(v(gazp)-v(xazp.xboot.top)),abs(v(gazp)-v(vdd)))
Bst_xazp_xboot_xpreprot st_xazp_xboot_xpreprot 0 v=max(abs(v(vdd)-v(xazp.xboot.pre_mid)),abs(v(vdd)-v(gazp)))
Bst_xazp_xboot_xpass st_xazp_xboot_xpass 0 v=max(abs(v(xazp.xboot.pass_gate)-v(gazp)),abs(v(xazp.xboot.pass_gate)-v(xazp.xboot.top)))
Bst_xazp_xboot_xpassoff st_xazp_xboot_xpassoff 0 v=max(abs(v(gazp)-v(xazp.xboot.pass_gate)),abs(v(gazp)-v(xazp.xboot.top)))
Bst_xazp_xboot_xpasshold st_xazp_xboot_xpasshold 0 v=max(abs(v(gazp)-v(xazp.xboot.pass_gate)),abs(v(gazp)-v(xazp.xboot.bottom)))
Bst_xazp_xboot_xprot st_xazp_xboot_xprot 0 v=max(abs(v(vdd)-v(gazp)),abs(v(vdd)-v(xazp.xboot.pull_mid)))
Bst_xazp_xboot_xtrack st_xazp_xboot_xtrack 0 v=max(abs(v(gazp)-v(tp)),abs(v(gazp)-v(xazp.xboot.bottom)))
Bst_xazn_xboot_xcharge st_xazn_xboot_xcharge 0 v=max(abs(v(gazn)-v(xazn.xboot.top)),abs(v(gazn)-v(vdd)))
Bst_xazn_xboot_xpreprot st_xazn_xboot_xpreprot 0 v=max(abs(v(vdd)-v(xazn.xboot.pre_mid)),abs(v(vdd)-v(gazn)))
Bst_xazn_xboot_xpass st_xazn_xboot_xpass 0 v=max(abs(v(xazn.xboot.pass_gate)-v(gazn)),abs(v(xazn.xboot.pass_gate)-v(xazn.xboot.top)))
Bst_xazn_xboot_xpassoff st_xazn_xboot_xpassoff 0 v=max(abs(v(gazn)-v(xazn.xboot.pass_gate)),abs(v(gazn)-v(xazn.xboot.top)))
Bst_xazn_xboot_xpasshold st_xazn_xboot_xpasshold 0 v=max(abs(v(gazn)-v(xazn.xboot.pass_gate)),abs(v(gazn)-v(xazn.xboot.bottom)))
Bst_xazn_xboot_xprot st_xazn_xboot_xprot 0 v=max(abs(v(vdd)-v(gazn)),abs(v(vdd)-v(xazn.xboot.pull_mid)))
Bst_xazn_xboot_xtrack st_xazn_xboot_xtrack 0 v=max(abs(v(gazn)-v(tn)),abs(v(gazn)-v(xazn.xboot.bottom)))
Bst_xfbp_xboot_xcharge st_xfbp_xboot_xcharge 0 v=max(abs(v(xfbp.gate)-v(xfbp.xboot.top)),abs(v(xfbp.gate)-v(vdd)))
Bst_xfbp_xboot_xpreprot st_xfbp_xboot_xpreprot 0 v=max(abs(v(vdd)-v(xfbp.xboot.pre_mid)),abs(v(vdd)-v(xfbp.gate)))
Bst_xfbp_xboot_xpass st_xfbp_xboot_xpass 0 v=max(abs(v(xfbp.xboot.pass_gate)-v(xfbp.gate)),abs(v(xfbp.xboot.pass_gate)-v(xfbp.xboot.top)))
Bst_xfbp_xboot_xpassoff st_xfbp_xboot_xpassoff 0 v=max(abs(v(xfbp.gate)-v(xfbp.xboot.pass_gate)),abs(v(xfbp.gate)-v(xfbp.xboot.top)))
Bst_xfbp_xboot_xpasshold st_xfbp_xboot_xpasshold 0 v=max(abs(v(xfbp.gate)-v(xfbp.xboot.pass_gate)),abs(v(xfbp.gate)-v(xfbp.xboot.bottom)))
Bst_xfbp_xboot_xprot st_xfbp_xboot_xprot 0 v=max(abs(v(vdd)-v(xfbp.gate)),abs(v(vdd)-v(xfbp.xboot.pull_mid)))
Bst_xfbp_xboot_xtrack st_xfbp_xboot_xtrack 0 v=max(abs(v(xfbp.gate)-v(outp)),abs(v(xfbp.gate)-v(xfbp.xboot.bottom)))
Bst_xfbn_xboot_xcharge st_xfbn_xboot_xcharge 0 v=max(abs(v(xfbn.gate)-v(xfbn.xboot.top)),abs(v(xfbn.gate)-v(vdd)))
Bst_xfbn_xboot_xpreprot st_xfbn_xboot_xpreprot 0 v=max(abs(v(vdd)-v(xfbn.xboot.pre_mid)),abs(v(vdd)-v(xfbn.gate)))
Bst_xfbn_xboot_xpass st_xfbn_xboot_xpass 0 v=max(abs(v(xfbn.xboot.pass_gate)-v(xfbn.gate)),abs(v(xfbn.xboot.pass_gate)-v(xfbn.xboot.top)))
Bst_xfbn_xboot_xpassoff st_xfbn_xboot_xpassoff 0 v=max(abs(v(xfbn.gate)-v(xfbn.xboot.pass_gate)),abs(v(xfbn.gate)-v(xfbn.xboot.top)))
Bst_xfbn_xboot_xpasshold st_xfbn_xboot_xpasshold 0 v=max(abs(v(xfbn.gate)-v(xfbn.xboot.pass_gate)),abs(v(xfbn.gate)-v(xfbn.xboot.bottom)))
Bst_xfbn_xboot_xprot st_xfbn_xboot_xprot 0 v=max(abs(v(vdd)-v(xfbn.gate)),abs(v(vdd)-v(xfbn.xboot.pull_mid)))
Bst_xfbn_xboot_xtrack st_xfbn_xboot_xtrack 0 v=max(abs(v(xfbn.gate)-v(outn)),abs(v(xfbn.gate)-v(xfbn.xboot.bottom)))
Bst_xinp1_xmn st_xinp1_xmn 0 v=max(abs(v(p1l)-v(inp)),abs(v(p1l)-v(bsp)))
Bst_xinp2_xmn st_xinp2_xmn 0 v=max(abs(v(p1l)-v(inp)),abs(v(p1l)-v(bfp)))
Bst_xinn1_xmn st_xinn1_xmn 0 v=max(abs(v(p1l)-v(inn)),abs(v(p1l)-v(bsn)))
Bst_xinn2_xmn st_xinn2_xmn 0 v=max(abs(v(p1l)-v(inn)),abs(v(p1l)-v(bfn)))
Bst_xcmp_xmn st_xcmp_xmn 0 v=max(abs(v(p2l)-v(bsp)),abs(v(p2l)-v(vcm)))
Bst_xcmn_xmn st_xcmn_xmn 0 v=max(abs(v(p2l)-v(bsn)),abs(v(p2l)-v(vcm)))
Bst_xazp_xmb st_xazp_xmb 0 v=max(abs(v(gazp)-v(outp)),abs(v(gazp)-v(tp)))
Bst_xazn_xmb st_xazn_xmb 0 v=max(abs(v(gazn)-v(outn)),abs(v(gazn)-v(tn)))
Bst_xfbp_xmb st_xfbp_xmb 0 v=max(abs(v(xfbp.gate)-v(bfp)),abs(v(xfbp.gate)-v(outp)))
Bst_xfbn_xmb st_xfbn_xmb 0 v=max(abs(v(xfbn.gate)-v(bfn)),abs(v(xfbn.gate)-v(outn)))
Bst_xrop_xmn st_xrop_xmn 0 v=max(abs(v(gazp)-v(outp)),abs(v(gazp)-v(robp)))
Bst_xron_xmn st_xron_xmn 0 v=max(abs(v(gazn)-v(outn)),abs(v(gazn)-v(robn)))
Bst_xrvp_xmn st_xrvp_xmn 0 v=max(abs(v(p2l)-v(robp)),abs(v(p2l)-v(vcm)))
Bst_xrvn_xmn st_xrvn_xmn 0 v=max(abs(v(p2l)-v(robn)),abs(v(p2l)-v(vcm)))
Bst_xrbp_xmn st_xrbp_xmn 0 v=max(abs(v(p2l)-v(rotp)),abs(v(p2l)-v(vbn)))
Bst_xrbn_xmn st_xrbn_xmn 0 v=max(abs(v(p2l)-v(rotn)),abs(v(p2l)-v(vbn)))

* LOGIC PROBES
* The other devices of the boosters and bootstraps sit between logic levels, VCM and the capacitor
* bottoms. They are printed apart, because their excursions come from ordinary switching.
Bst_xbp1_xpasson st_xbp1_xpasson 0 v=max(abs(v(p1t)-v(xbp1.pass_mid)),abs(v(p1t)-v(xbp1.bottom)))
Bst_xbp1_xpull st_xbp1_xpull 0 v=max(abs(v(xbp1.pull)-v(xbp1.pull_mid)),abs(v(xbp1.pull)-0))
Bst_xbp1_xground st_xbp1_xground 0 v=max(abs(v(xbp1.ground)-v(xbp1.bottom)),abs(v(xbp1.ground)-0))
Bst_xbp1_xliftn st_xbp1_xliftn 0 v=max(abs(v(xbp1.boost)-v(vcm)),abs(v(xbp1.boost)-v(xbp1.bottom)))
Bst_xbp1_xliftp st_xbp1_xliftp 0 v=max(abs(v(xbp1.lift_gate)-v(xbp1.bottom)),abs(v(xbp1.lift_gate)-v(vcm)))
Bst_xbp2_xpasson st_xbp2_xpasson 0 v=max(abs(v(p2t)-v(xbp2.pass_mid)),abs(v(p2t)-v(xbp2.bottom)))
Bst_xbp2_xpull st_xbp2_xpull 0 v=max(abs(v(xbp2.pull)-v(xbp2.pull_mid)),abs(v(xbp2.pull)-0))
Bst_xbp2_xground st_xbp2_xground 0 v=max(abs(v(xbp2.ground)-v(xbp2.bottom)),abs(v(xbp2.ground)-0))
Bst_xbp2_xliftn st_xbp2_xliftn 0 v=max(abs(v(xbp2.boost)-v(vcm)),abs(v(xbp2.boost)-v(xbp2.bottom)))
Bst_xbp2_xliftp st_xbp2_xliftp 0 v=max(abs(v(xbp2.lift_gate)-v(xbp2.bottom)),abs(v(xbp2.lift_gate)-v(vcm)))
Bst_xazp_xboot_xprecharge st_xazp_xboot_xprecharge 0 v=max(abs(v(xazp.xboot.boost)-v(vdd)),abs(v(xazp.xboot.boost)-v(xazp.xboot.pre_mid)))
Bst_xazp_xboot_xpull st_xazp_xboot_xpull 0 v=max(abs(v(xazp.xboot.pull)-v(xazp.xboot.pull_mid)),abs(v(xazp.xboot.pull)-0))
Bst_xazp_xboot_xground st_xazp_xboot_xground 0 v=max(abs(v(xazp.xboot.ground)-v(xazp.xboot.bottom)),abs(v(xazp.xboot.ground)-0))
Bst_xazn_xboot_xprecharge st_xazn_xboot_xprecharge 0 v=max(abs(v(xazn.xboot.boost)-v(vdd)),abs(v(xazn.xboot.boost)-v(xazn.xboot.pre_mid)))
Bst_xazn_xboot_xpull st_xazn_xboot_xpull 0 v=max(abs(v(xazn.xboot.pull)-v(xazn.xboot.pull_mid)),abs(v(xazn.xboot.pull)-0))
Bst_xazn_xboot_xground st_xazn_xboot_xground 0 v=max(abs(v(xazn.xboot.ground)-v(xazn.xboot.bottom)),abs(v(xazn.xboot.ground)-0))
Bst_xfbp_xboot_xprecharge st_xfbp_xboot_xprecharge 0 v=max(abs(v(xfbp.xboot.boost)-v(vdd)),abs(v(xfbp.xboot.boost)-v(xfbp.xboot.pre_mid)))
Bst_xfbp_xboot_xpull st_xfbp_xboot_xpull 0 v=max(abs(v(xfbp.xboot.pull)-v(xfbp.xboot.pull_mid)),abs(v(xfbp.xboot.pull)-0))
Bst_xfbp_xboot_xground st_xfbp_xboot_xground 0 v=max(abs(v(xfbp.xboot.ground)-v(xfbp.xboot.bottom)),abs(v(xfbp.xboot.ground)-0))
Bst_xfbn_xboot_xprecharge st_xfbn_xboot_xprecharge 0 v=max(abs(v(xfbn.xboot.boost)-v(vdd)),abs(v(xfbn.xboot.boost)-v(xfbn.xboot.pre_mid)))
Bst_xfbn_xboot_xpull st_xfbn_xboot_xpull 0 v=max(abs(v(xfbn.xboot.pull)-v(xfbn.xboot.pull_mid)),abs(v(xfbn.xboot.pull)-0))
Bst_xfbn_xboot_xground st_xfbn_xboot_xground 0 v=max(abs(v(xfbn.xboot.ground)-v(xfbn.xboot.bottom)),abs(v(xfbn.xboot.ground)-0))

.option method=gear

.control
set num_threads=1
save vdd st_xbp1_xcharge st_xbp1_xd1 st_xbp1_xd2 st_xbp1_xstart1 st_xbp1_xstart2 st_xbp1_xhold st_xbp1_xpass st_xbp1_xpassoff st_xbp1_xpassprot st_xbp1_xprot st_xbp2_xcharge st_xbp2_xd1 st_xbp2_xd2 st_xbp2_xstart1 st_xbp2_xstart2 st_xbp2_xhold st_xbp2_xpass st_xbp2_xpassoff st_xbp2_xpassprot st_xbp2_xprot st_xazp_xboot_xcharge st_xazp_xboot_xpreprot st_xazp_xboot_xpass st_xazp_xboot_xpassoff st_xazp_xboot_xpasshold st_xazp_xboot_xprot st_xazp_xboot_xtrack st_xazn_xboot_xcharge st_xazn_xboot_xpreprot st_xazn_xboot_xpass st_xazn_xboot_xpassoff st_xazn_xboot_xpasshold st_xazn_xboot_xprot st_xazn_xboot_xtrack st_xfbp_xboot_xcharge st_xfbp_xboot_xpreprot st_xfbp_xboot_xpass st_xfbp_xboot_xpassoff st_xfbp_xboot_xpasshold st_xfbp_xboot_xprot st_xfbp_xboot_xtrack st_xfbn_xboot_xcharge st_xfbn_xboot_xpreprot st_xfbn_xboot_xpass st_xfbn_xboot_xpassoff st_xfbn_xboot_xpasshold st_xfbn_xboot_xprot st_xfbn_xboot_xtrack st_xinp1_xmn st_xinp2_xmn st_xinn1_xmn st_xinn2_xmn st_xcmp_xmn st_xcmn_xmn st_xazp_xmb st_xazn_xmb st_xfbp_xmb st_xfbn_xmb st_xrop_xmn st_xron_xmn st_xrvp_xmn st_xrvn_xmn st_xrbp_xmn st_xrbn_xmn st_xbp1_xpasson st_xbp1_xpull st_xbp1_xground st_xbp1_xliftn st_xbp1_xliftp st_xbp2_xpasson st_xbp2_xpull st_xbp2_xground st_xbp2_xliftn st_xbp2_xliftp st_xazp_xboot_xprecharge st_xazp_xboot_xpull st_xazp_xboot_xground st_xazn_xboot_xprecharge st_xazn_xboot_xpull st_xazn_xboot_xground st_xfbp_xboot_xprecharge st_xfbp_xboot_xpull st_xfbp_xboot_xground st_xfbn_xboot_xprecharge st_xfbn_xboot_xpull st_xfbn_xboot_xground
tran 50p 2000n 0 0.5n

* WORST DEVICE
let oxide_worst = -10
set oxide_device = none
foreach probe st_xbp1_xcharge st_xbp1_xd1 st_xbp1_xd2 st_xbp1_xstart1 st_xbp1_xstart2 st_xbp1_xhold st_xbp1_xpass st_xbp1_xpassoff st_xbp1_xpassprot st_xbp1_xprot st_xbp2_xcharge st_xbp2_xd1 st_xbp2_xd2 st_xbp2_xstart1 st_xbp2_xstart2 st_xbp2_xhold st_xbp2_xpass st_xbp2_xpassoff st_xbp2_xpassprot st_xbp2_xprot st_xazp_xboot_xcharge st_xazp_xboot_xpreprot st_xazp_xboot_xpass st_xazp_xboot_xpassoff st_xazp_xboot_xpasshold st_xazp_xboot_xprot st_xazp_xboot_xtrack st_xazn_xboot_xcharge st_xazn_xboot_xpreprot st_xazn_xboot_xpass st_xazn_xboot_xpassoff st_xazn_xboot_xpasshold st_xazn_xboot_xprot st_xazn_xboot_xtrack st_xfbp_xboot_xcharge st_xfbp_xboot_xpreprot st_xfbp_xboot_xpass st_xfbp_xboot_xpassoff st_xfbp_xboot_xpasshold st_xfbp_xboot_xprot st_xfbp_xboot_xtrack st_xfbn_xboot_xcharge st_xfbn_xboot_xpreprot st_xfbn_xboot_xpass st_xfbn_xboot_xpassoff st_xfbn_xboot_xpasshold st_xfbn_xboot_xprot st_xfbn_xboot_xtrack st_xinp1_xmn st_xinp2_xmn st_xinn1_xmn st_xinn2_xmn st_xcmp_xmn st_xcmn_xmn st_xazp_xmb st_xazn_xmb st_xfbp_xmb st_xfbn_xmb st_xrop_xmn st_xron_xmn st_xrvp_xmn st_xrvn_xmn st_xrbp_xmn st_xrbn_xmn
  let peak = vecmax(v($probe))
  echo "probe $probe $&peak" > /dev/null
  if peak > oxide_worst
    let oxide_worst = peak
    set oxide_device = $probe
  end
end
let oxide_max_v = oxide_worst - v(vdd)[0]
let logic_worst = -10
set logic_device = none
foreach probe_logic st_xbp1_xpasson st_xbp1_xpull st_xbp1_xground st_xbp1_xliftn st_xbp1_xliftp st_xbp2_xpasson st_xbp2_xpull st_xbp2_xground st_xbp2_xliftn st_xbp2_xliftp st_xazp_xboot_xprecharge st_xazp_xboot_xpull st_xazp_xboot_xground st_xazn_xboot_xprecharge st_xazn_xboot_xpull st_xazn_xboot_xground st_xfbp_xboot_xprecharge st_xfbp_xboot_xpull st_xfbp_xboot_xground st_xfbn_xboot_xprecharge st_xfbn_xboot_xpull st_xfbn_xboot_xground
  let peak = vecmax(v($probe_logic))
  if peak > logic_worst
    let logic_worst = peak
    set logic_device = $probe_logic
  end
end
let oxide_logic_max_v = logic_worst - v(vdd)[0]
print oxide_max_v oxide_logic_max_v
echo "oxide_device $oxide_device"
echo "oxide_logic_device $logic_device"
.endc
.end
