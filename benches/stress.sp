goaz oxide stress of the boosted switches, fast mode
.param vdd=1.8 vcm=0.9 iref=10u
.include ../spice/stage.spice
.include fixture.inc
.include phases/stress.inc
.csparam t_end={t_end}

* SUPPLY
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5

* INPUTS
rinp inp_source inp 100
rinn inn_source inn 100

xdut vdd 0 inp inn outp outn vcm iref p1 p1e p2 p1b p2b pr pre mode outp outn cmt cmt goaz_stage

* OXIDE PROBES
* Each probe reads the larger of gate to drain and gate to source of one device and loads nothing. Every
* device of the boosters and bootstraps is probed, and every switch half whose gate is boosted.
.subckt oxide gate drain source stress
bstress stress 0 v=max(abs(v(gate)-v(drain)),abs(v(gate)-v(source)))
.ends oxide

* BOOSTERS
xox_xbp1_xbstn xdut.p1bt xdut.xbp1.bst_n 0 ox_xbp1_xbstn oxide
xox_xbp1_xbstp xdut.p1bt xdut.xbp1.bst_n vdd ox_xbp1_xbstp oxide
xox_xbp1_xpln1 xdut.p1c xdut.xbp1.plain 0 ox_xbp1_xpln1 oxide
xox_xbp1_xpln2 xdut.p1bt xdut.xbp1.plain 0 ox_xbp1_xpln2 oxide
xox_xbp1_xplp1 xdut.p1c xdut.xbp1.pl_mid vdd ox_xbp1_xplp1 oxide
xox_xbp1_xplp2 xdut.p1bt xdut.xbp1.plain xdut.xbp1.pl_mid ox_xbp1_xplp2 oxide
xox_xbp1_xplinvn xdut.xbp1.plain xdut.xbp1.plain_n 0 ox_xbp1_xplinvn oxide
xox_xbp1_xplinvp xdut.xbp1.plain xdut.xbp1.plain_n vdd ox_xbp1_xplinvp oxide
xox_xbp1_xbon1 xdut.p1c xdut.xbp1.boost 0 ox_xbp1_xbon1 oxide
xox_xbp1_xbon2 xdut.xbp1.bst_n xdut.xbp1.boost 0 ox_xbp1_xbon2 oxide
xox_xbp1_xbop1 xdut.p1c xdut.xbp1.bo_mid vdd ox_xbp1_xbop1 oxide
xox_xbp1_xbop2 xdut.xbp1.bst_n xdut.xbp1.boost xdut.xbp1.bo_mid ox_xbp1_xbop2 oxide
xox_xbp1_xgdn xdut.xbp1.boost xdut.xbp1.ground 0 ox_xbp1_xgdn oxide
xox_xbp1_xgdp xdut.xbp1.boost xdut.xbp1.ground vdd ox_xbp1_xgdp oxide
xox_xbp1_xpdn1 xdut.p1t xdut.xbp1.pull 0 ox_xbp1_xpdn1 oxide
xox_xbp1_xpdn2 xdut.xbp1.boost xdut.xbp1.pull 0 ox_xbp1_xpdn2 oxide
xox_xbp1_xpdp1 xdut.p1t xdut.xbp1.pd_mid vdd ox_xbp1_xpdp1 oxide
xox_xbp1_xpdp2 xdut.xbp1.boost xdut.xbp1.pull xdut.xbp1.pd_mid ox_xbp1_xpdp2 oxide
xox_xbp1_xd1 xdut.xbp1.charge_gate_b vdd xdut.xbp1.charge_gate ox_xbp1_xd1 oxide
xox_xbp1_xd2 xdut.xbp1.charge_gate vdd xdut.xbp1.charge_gate_b ox_xbp1_xd2 oxide
xox_xbp1_xstart1 vdd vdd xdut.xbp1.charge_gate ox_xbp1_xstart1 oxide
xox_xbp1_xstart2 vdd vdd xdut.xbp1.charge_gate_b ox_xbp1_xstart2 oxide
xox_xbp1_xcharge xdut.xbp1.charge_gate vdd xdut.xbp1.top ox_xbp1_xcharge oxide
xox_xbp1_xhold vdd vdd xdut.xbp1.top ox_xbp1_xhold oxide
xox_xbp1_xpass xdut.xbp1.pass_gate xdut.p1l xdut.xbp1.top ox_xbp1_xpass oxide
xox_xbp1_xpassoff xdut.p1l xdut.xbp1.pass_gate xdut.xbp1.top ox_xbp1_xpassoff oxide
xox_xbp1_xpassprot vdd xdut.xbp1.pass_gate xdut.xbp1.pass_mid ox_xbp1_xpassprot oxide
xox_xbp1_xpassplain xdut.xbp1.plain xdut.xbp1.pass_mid 0 ox_xbp1_xpassplain oxide
xox_xbp1_xpasson xdut.xbp1.boost xdut.xbp1.pass_mid xdut.xbp1.bottom ox_xbp1_xpasson oxide
xox_xbp1_xprot vcm xdut.p1l xdut.xbp1.pull_mid ox_xbp1_xprot oxide
xox_xbp1_xpull xdut.xbp1.pull xdut.xbp1.pull_mid 0 ox_xbp1_xpull oxide
xox_xbp1_xground xdut.xbp1.ground xdut.xbp1.bottom 0 ox_xbp1_xground oxide
xox_xbp1_xliftn xdut.xbp1.boost vcm xdut.xbp1.bottom ox_xbp1_xliftn oxide
xox_xbp1_xliftp xdut.xbp1.lift_gate xdut.xbp1.bottom vcm ox_xbp1_xliftp oxide
xox_xbp1_xlgn xdut.xbp1.boost xdut.xbp1.lift_gate 0 ox_xbp1_xlgn oxide
xox_xbp1_xlgp xdut.xbp1.boost xdut.xbp1.lift_gate vcm ox_xbp1_xlgp oxide
xox_xbp2_xbstn xdut.p2bt xdut.xbp2.bst_n 0 ox_xbp2_xbstn oxide
xox_xbp2_xbstp xdut.p2bt xdut.xbp2.bst_n vdd ox_xbp2_xbstp oxide
xox_xbp2_xpln1 xdut.p2c xdut.xbp2.plain 0 ox_xbp2_xpln1 oxide
xox_xbp2_xpln2 xdut.p2bt xdut.xbp2.plain 0 ox_xbp2_xpln2 oxide
xox_xbp2_xplp1 xdut.p2c xdut.xbp2.pl_mid vdd ox_xbp2_xplp1 oxide
xox_xbp2_xplp2 xdut.p2bt xdut.xbp2.plain xdut.xbp2.pl_mid ox_xbp2_xplp2 oxide
xox_xbp2_xplinvn xdut.xbp2.plain xdut.xbp2.plain_n 0 ox_xbp2_xplinvn oxide
xox_xbp2_xplinvp xdut.xbp2.plain xdut.xbp2.plain_n vdd ox_xbp2_xplinvp oxide
xox_xbp2_xbon1 xdut.p2c xdut.xbp2.boost 0 ox_xbp2_xbon1 oxide
xox_xbp2_xbon2 xdut.xbp2.bst_n xdut.xbp2.boost 0 ox_xbp2_xbon2 oxide
xox_xbp2_xbop1 xdut.p2c xdut.xbp2.bo_mid vdd ox_xbp2_xbop1 oxide
xox_xbp2_xbop2 xdut.xbp2.bst_n xdut.xbp2.boost xdut.xbp2.bo_mid ox_xbp2_xbop2 oxide
xox_xbp2_xgdn xdut.xbp2.boost xdut.xbp2.ground 0 ox_xbp2_xgdn oxide
xox_xbp2_xgdp xdut.xbp2.boost xdut.xbp2.ground vdd ox_xbp2_xgdp oxide
xox_xbp2_xpdn1 xdut.p2t xdut.xbp2.pull 0 ox_xbp2_xpdn1 oxide
xox_xbp2_xpdn2 xdut.xbp2.boost xdut.xbp2.pull 0 ox_xbp2_xpdn2 oxide
xox_xbp2_xpdp1 xdut.p2t xdut.xbp2.pd_mid vdd ox_xbp2_xpdp1 oxide
xox_xbp2_xpdp2 xdut.xbp2.boost xdut.xbp2.pull xdut.xbp2.pd_mid ox_xbp2_xpdp2 oxide
xox_xbp2_xd1 xdut.xbp2.charge_gate_b vdd xdut.xbp2.charge_gate ox_xbp2_xd1 oxide
xox_xbp2_xd2 xdut.xbp2.charge_gate vdd xdut.xbp2.charge_gate_b ox_xbp2_xd2 oxide
xox_xbp2_xstart1 vdd vdd xdut.xbp2.charge_gate ox_xbp2_xstart1 oxide
xox_xbp2_xstart2 vdd vdd xdut.xbp2.charge_gate_b ox_xbp2_xstart2 oxide
xox_xbp2_xcharge xdut.xbp2.charge_gate vdd xdut.xbp2.top ox_xbp2_xcharge oxide
xox_xbp2_xhold vdd vdd xdut.xbp2.top ox_xbp2_xhold oxide
xox_xbp2_xpass xdut.xbp2.pass_gate xdut.p2l xdut.xbp2.top ox_xbp2_xpass oxide
xox_xbp2_xpassoff xdut.p2l xdut.xbp2.pass_gate xdut.xbp2.top ox_xbp2_xpassoff oxide
xox_xbp2_xpassprot vdd xdut.xbp2.pass_gate xdut.xbp2.pass_mid ox_xbp2_xpassprot oxide
xox_xbp2_xpassplain xdut.xbp2.plain xdut.xbp2.pass_mid 0 ox_xbp2_xpassplain oxide
xox_xbp2_xpasson xdut.xbp2.boost xdut.xbp2.pass_mid xdut.xbp2.bottom ox_xbp2_xpasson oxide
xox_xbp2_xprot vcm xdut.p2l xdut.xbp2.pull_mid ox_xbp2_xprot oxide
xox_xbp2_xpull xdut.xbp2.pull xdut.xbp2.pull_mid 0 ox_xbp2_xpull oxide
xox_xbp2_xground xdut.xbp2.ground xdut.xbp2.bottom 0 ox_xbp2_xground oxide
xox_xbp2_xliftn xdut.xbp2.boost vcm xdut.xbp2.bottom ox_xbp2_xliftn oxide
xox_xbp2_xliftp xdut.xbp2.lift_gate xdut.xbp2.bottom vcm ox_xbp2_xliftp oxide
xox_xbp2_xlgn xdut.xbp2.boost xdut.xbp2.lift_gate 0 ox_xbp2_xlgn oxide
xox_xbp2_xlgp xdut.xbp2.boost xdut.xbp2.lift_gate vcm ox_xbp2_xlgp oxide

* BOOTSTRAPS
xox_xsap_xboot_xnandn1 xdut.p1et xdut.xsap.xboot.boost_n xdut.xsap.xboot.nand_mid ox_xsap_xboot_xnandn1 oxide
xox_xsap_xboot_xnandn2 xdut.p1bt xdut.xsap.xboot.nand_mid 0 ox_xsap_xboot_xnandn2 oxide
xox_xsap_xboot_xnandp1 xdut.p1et xdut.xsap.xboot.boost_n vdd ox_xsap_xboot_xnandp1 oxide
xox_xsap_xboot_xnandp2 xdut.p1bt xdut.xsap.xboot.boost_n vdd ox_xsap_xboot_xnandp2 oxide
xox_xsap_xboot_xinvn xdut.xsap.xboot.boost_n xdut.xsap.xboot.boost 0 ox_xsap_xboot_xinvn oxide
xox_xsap_xboot_xinvp xdut.xsap.xboot.boost_n xdut.xsap.xboot.boost vdd ox_xsap_xboot_xinvp oxide
xox_xsap_xboot_xpulln xdut.xsap.xboot.boost xdut.xsap.xboot.pull 0 ox_xsap_xboot_xpulln oxide
xox_xsap_xboot_xpullp xdut.xsap.xboot.boost xdut.xsap.xboot.pull vdd ox_xsap_xboot_xpullp oxide
xox_xsap_xboot_xlaten1 xdut.xsap.xboot.boost xdut.xsap.xboot.late_n 0 ox_xsap_xboot_xlaten1 oxide
xox_xsap_xboot_xlatep1 xdut.xsap.xboot.boost xdut.xsap.xboot.late_n vdd ox_xsap_xboot_xlatep1 oxide
xox_xsap_xboot_xlaten2 xdut.xsap.xboot.late_n xdut.xsap.xboot.late 0 ox_xsap_xboot_xlaten2 oxide
xox_xsap_xboot_xlatep2 xdut.xsap.xboot.late_n xdut.xsap.xboot.late vdd ox_xsap_xboot_xlatep2 oxide
xox_xsap_xboot_xgndn1 xdut.xsap.xboot.boost xdut.xsap.xboot.ground 0 ox_xsap_xboot_xgndn1 oxide
xox_xsap_xboot_xgndn2 xdut.xsap.xboot.late xdut.xsap.xboot.ground 0 ox_xsap_xboot_xgndn2 oxide
xox_xsap_xboot_xgndp1 xdut.xsap.xboot.boost xdut.xsap.xboot.gnd_mid vdd ox_xsap_xboot_xgndp1 oxide
xox_xsap_xboot_xgndp2 xdut.xsap.xboot.late xdut.xsap.xboot.ground xdut.xsap.xboot.gnd_mid ox_xsap_xboot_xgndp2 oxide
xox_xsap_xboot_xcharge xdut.gazp xdut.xsap.xboot.top vdd ox_xsap_xboot_xcharge oxide
xox_xsap_xboot_xprecharge xdut.xsap.xboot.boost vdd xdut.xsap.xboot.pre_mid ox_xsap_xboot_xprecharge oxide
xox_xsap_xboot_xpreprot vdd xdut.xsap.xboot.pre_mid xdut.gazp ox_xsap_xboot_xpreprot oxide
xox_xsap_xboot_xkickn xdut.xsap.xboot.late xdut.xsap.xboot.kick 0 ox_xsap_xboot_xkickn oxide
xox_xsap_xboot_xkickp xdut.xsap.xboot.late xdut.xsap.xboot.kick vdd ox_xsap_xboot_xkickp oxide
xox_xsap_xboot_xpass xdut.xsap.xboot.pass_gate xdut.gazp xdut.xsap.xboot.top ox_xsap_xboot_xpass oxide
xox_xsap_xboot_xpassoff xdut.gazp xdut.xsap.xboot.pass_gate xdut.xsap.xboot.top ox_xsap_xboot_xpassoff oxide
xox_xsap_xboot_xpasshold xdut.gazp xdut.xsap.xboot.pass_gate xdut.xsap.xboot.bottom ox_xsap_xboot_xpasshold oxide
xox_xsap_xboot_xprot vdd xdut.gazp xdut.xsap.xboot.pull_mid ox_xsap_xboot_xprot oxide
xox_xsap_xboot_xpull xdut.xsap.xboot.pull xdut.xsap.xboot.pull_mid 0 ox_xsap_xboot_xpull oxide
xox_xsap_xboot_xground xdut.xsap.xboot.ground xdut.xsap.xboot.bottom xdut.xsap.xboot.pull_mid ox_xsap_xboot_xground oxide
xox_xsap_xboot_xtrack xdut.gazp xdut.tp xdut.xsap.xboot.bottom ox_xsap_xboot_xtrack oxide
xox_xsan_xboot_xnandn1 xdut.p1et xdut.xsan.xboot.boost_n xdut.xsan.xboot.nand_mid ox_xsan_xboot_xnandn1 oxide
xox_xsan_xboot_xnandn2 xdut.p1bt xdut.xsan.xboot.nand_mid 0 ox_xsan_xboot_xnandn2 oxide
xox_xsan_xboot_xnandp1 xdut.p1et xdut.xsan.xboot.boost_n vdd ox_xsan_xboot_xnandp1 oxide
xox_xsan_xboot_xnandp2 xdut.p1bt xdut.xsan.xboot.boost_n vdd ox_xsan_xboot_xnandp2 oxide
xox_xsan_xboot_xinvn xdut.xsan.xboot.boost_n xdut.xsan.xboot.boost 0 ox_xsan_xboot_xinvn oxide
xox_xsan_xboot_xinvp xdut.xsan.xboot.boost_n xdut.xsan.xboot.boost vdd ox_xsan_xboot_xinvp oxide
xox_xsan_xboot_xpulln xdut.xsan.xboot.boost xdut.xsan.xboot.pull 0 ox_xsan_xboot_xpulln oxide
xox_xsan_xboot_xpullp xdut.xsan.xboot.boost xdut.xsan.xboot.pull vdd ox_xsan_xboot_xpullp oxide
xox_xsan_xboot_xlaten1 xdut.xsan.xboot.boost xdut.xsan.xboot.late_n 0 ox_xsan_xboot_xlaten1 oxide
xox_xsan_xboot_xlatep1 xdut.xsan.xboot.boost xdut.xsan.xboot.late_n vdd ox_xsan_xboot_xlatep1 oxide
xox_xsan_xboot_xlaten2 xdut.xsan.xboot.late_n xdut.xsan.xboot.late 0 ox_xsan_xboot_xlaten2 oxide
xox_xsan_xboot_xlatep2 xdut.xsan.xboot.late_n xdut.xsan.xboot.late vdd ox_xsan_xboot_xlatep2 oxide
xox_xsan_xboot_xgndn1 xdut.xsan.xboot.boost xdut.xsan.xboot.ground 0 ox_xsan_xboot_xgndn1 oxide
xox_xsan_xboot_xgndn2 xdut.xsan.xboot.late xdut.xsan.xboot.ground 0 ox_xsan_xboot_xgndn2 oxide
xox_xsan_xboot_xgndp1 xdut.xsan.xboot.boost xdut.xsan.xboot.gnd_mid vdd ox_xsan_xboot_xgndp1 oxide
xox_xsan_xboot_xgndp2 xdut.xsan.xboot.late xdut.xsan.xboot.ground xdut.xsan.xboot.gnd_mid ox_xsan_xboot_xgndp2 oxide
xox_xsan_xboot_xcharge xdut.gazn xdut.xsan.xboot.top vdd ox_xsan_xboot_xcharge oxide
xox_xsan_xboot_xprecharge xdut.xsan.xboot.boost vdd xdut.xsan.xboot.pre_mid ox_xsan_xboot_xprecharge oxide
xox_xsan_xboot_xpreprot vdd xdut.xsan.xboot.pre_mid xdut.gazn ox_xsan_xboot_xpreprot oxide
xox_xsan_xboot_xkickn xdut.xsan.xboot.late xdut.xsan.xboot.kick 0 ox_xsan_xboot_xkickn oxide
xox_xsan_xboot_xkickp xdut.xsan.xboot.late xdut.xsan.xboot.kick vdd ox_xsan_xboot_xkickp oxide
xox_xsan_xboot_xpass xdut.xsan.xboot.pass_gate xdut.gazn xdut.xsan.xboot.top ox_xsan_xboot_xpass oxide
xox_xsan_xboot_xpassoff xdut.gazn xdut.xsan.xboot.pass_gate xdut.xsan.xboot.top ox_xsan_xboot_xpassoff oxide
xox_xsan_xboot_xpasshold xdut.gazn xdut.xsan.xboot.pass_gate xdut.xsan.xboot.bottom ox_xsan_xboot_xpasshold oxide
xox_xsan_xboot_xprot vdd xdut.gazn xdut.xsan.xboot.pull_mid ox_xsan_xboot_xprot oxide
xox_xsan_xboot_xpull xdut.xsan.xboot.pull xdut.xsan.xboot.pull_mid 0 ox_xsan_xboot_xpull oxide
xox_xsan_xboot_xground xdut.xsan.xboot.ground xdut.xsan.xboot.bottom xdut.xsan.xboot.pull_mid ox_xsan_xboot_xground oxide
xox_xsan_xboot_xtrack xdut.gazn xdut.tn xdut.xsan.xboot.bottom ox_xsan_xboot_xtrack oxide
xox_xsap_xprote vdd xdut.gazp xdut.xsap.pe_mid ox_xsap_xprote oxide
xox_xsap_xpulle xdut.p1ec xdut.xsap.pe_mid 0 ox_xsap_xpulle oxide
xox_xsan_xprote vdd xdut.gazn xdut.xsan.pe_mid ox_xsan_xprote oxide
xox_xsan_xpulle xdut.p1ec xdut.xsan.pe_mid 0 ox_xsan_xpulle oxide
xox_xsfp_xboot_xnandn1 xdut.p2t xdut.xsfp.xboot.boost_n xdut.xsfp.xboot.nand_mid ox_xsfp_xboot_xnandn1 oxide
xox_xsfp_xboot_xnandn2 xdut.p2bt xdut.xsfp.xboot.nand_mid 0 ox_xsfp_xboot_xnandn2 oxide
xox_xsfp_xboot_xnandp1 xdut.p2t xdut.xsfp.xboot.boost_n vdd ox_xsfp_xboot_xnandp1 oxide
xox_xsfp_xboot_xnandp2 xdut.p2bt xdut.xsfp.xboot.boost_n vdd ox_xsfp_xboot_xnandp2 oxide
xox_xsfp_xboot_xinvn xdut.xsfp.xboot.boost_n xdut.xsfp.xboot.boost 0 ox_xsfp_xboot_xinvn oxide
xox_xsfp_xboot_xinvp xdut.xsfp.xboot.boost_n xdut.xsfp.xboot.boost vdd ox_xsfp_xboot_xinvp oxide
xox_xsfp_xboot_xpulln xdut.xsfp.xboot.boost xdut.xsfp.xboot.pull 0 ox_xsfp_xboot_xpulln oxide
xox_xsfp_xboot_xpullp xdut.xsfp.xboot.boost xdut.xsfp.xboot.pull vdd ox_xsfp_xboot_xpullp oxide
xox_xsfp_xboot_xlaten1 xdut.xsfp.xboot.boost xdut.xsfp.xboot.late_n 0 ox_xsfp_xboot_xlaten1 oxide
xox_xsfp_xboot_xlatep1 xdut.xsfp.xboot.boost xdut.xsfp.xboot.late_n vdd ox_xsfp_xboot_xlatep1 oxide
xox_xsfp_xboot_xlaten2 xdut.xsfp.xboot.late_n xdut.xsfp.xboot.late 0 ox_xsfp_xboot_xlaten2 oxide
xox_xsfp_xboot_xlatep2 xdut.xsfp.xboot.late_n xdut.xsfp.xboot.late vdd ox_xsfp_xboot_xlatep2 oxide
xox_xsfp_xboot_xgndn1 xdut.xsfp.xboot.boost xdut.xsfp.xboot.ground 0 ox_xsfp_xboot_xgndn1 oxide
xox_xsfp_xboot_xgndn2 xdut.xsfp.xboot.late xdut.xsfp.xboot.ground 0 ox_xsfp_xboot_xgndn2 oxide
xox_xsfp_xboot_xgndp1 xdut.xsfp.xboot.boost xdut.xsfp.xboot.gnd_mid vdd ox_xsfp_xboot_xgndp1 oxide
xox_xsfp_xboot_xgndp2 xdut.xsfp.xboot.late xdut.xsfp.xboot.ground xdut.xsfp.xboot.gnd_mid ox_xsfp_xboot_xgndp2 oxide
xox_xsfp_xboot_xcharge xdut.xsfp.gate xdut.xsfp.xboot.top vdd ox_xsfp_xboot_xcharge oxide
xox_xsfp_xboot_xprecharge xdut.xsfp.xboot.boost vdd xdut.xsfp.xboot.pre_mid ox_xsfp_xboot_xprecharge oxide
xox_xsfp_xboot_xpreprot vdd xdut.xsfp.xboot.pre_mid xdut.xsfp.gate ox_xsfp_xboot_xpreprot oxide
xox_xsfp_xboot_xkickn xdut.xsfp.xboot.late xdut.xsfp.xboot.kick 0 ox_xsfp_xboot_xkickn oxide
xox_xsfp_xboot_xkickp xdut.xsfp.xboot.late xdut.xsfp.xboot.kick vdd ox_xsfp_xboot_xkickp oxide
xox_xsfp_xboot_xpass xdut.xsfp.xboot.pass_gate xdut.xsfp.gate xdut.xsfp.xboot.top ox_xsfp_xboot_xpass oxide
xox_xsfp_xboot_xpassoff xdut.xsfp.gate xdut.xsfp.xboot.pass_gate xdut.xsfp.xboot.top ox_xsfp_xboot_xpassoff oxide
xox_xsfp_xboot_xpasshold xdut.xsfp.gate xdut.xsfp.xboot.pass_gate xdut.xsfp.xboot.bottom ox_xsfp_xboot_xpasshold oxide
xox_xsfp_xboot_xprot vdd xdut.xsfp.gate xdut.xsfp.xboot.pull_mid ox_xsfp_xboot_xprot oxide
xox_xsfp_xboot_xpull xdut.xsfp.xboot.pull xdut.xsfp.xboot.pull_mid 0 ox_xsfp_xboot_xpull oxide
xox_xsfp_xboot_xground xdut.xsfp.xboot.ground xdut.xsfp.xboot.bottom xdut.xsfp.xboot.pull_mid ox_xsfp_xboot_xground oxide
xox_xsfp_xboot_xtrack xdut.xsfp.gate outp xdut.xsfp.xboot.bottom ox_xsfp_xboot_xtrack oxide
xox_xsfn_xboot_xnandn1 xdut.p2t xdut.xsfn.xboot.boost_n xdut.xsfn.xboot.nand_mid ox_xsfn_xboot_xnandn1 oxide
xox_xsfn_xboot_xnandn2 xdut.p2bt xdut.xsfn.xboot.nand_mid 0 ox_xsfn_xboot_xnandn2 oxide
xox_xsfn_xboot_xnandp1 xdut.p2t xdut.xsfn.xboot.boost_n vdd ox_xsfn_xboot_xnandp1 oxide
xox_xsfn_xboot_xnandp2 xdut.p2bt xdut.xsfn.xboot.boost_n vdd ox_xsfn_xboot_xnandp2 oxide
xox_xsfn_xboot_xinvn xdut.xsfn.xboot.boost_n xdut.xsfn.xboot.boost 0 ox_xsfn_xboot_xinvn oxide
xox_xsfn_xboot_xinvp xdut.xsfn.xboot.boost_n xdut.xsfn.xboot.boost vdd ox_xsfn_xboot_xinvp oxide
xox_xsfn_xboot_xpulln xdut.xsfn.xboot.boost xdut.xsfn.xboot.pull 0 ox_xsfn_xboot_xpulln oxide
xox_xsfn_xboot_xpullp xdut.xsfn.xboot.boost xdut.xsfn.xboot.pull vdd ox_xsfn_xboot_xpullp oxide
xox_xsfn_xboot_xlaten1 xdut.xsfn.xboot.boost xdut.xsfn.xboot.late_n 0 ox_xsfn_xboot_xlaten1 oxide
xox_xsfn_xboot_xlatep1 xdut.xsfn.xboot.boost xdut.xsfn.xboot.late_n vdd ox_xsfn_xboot_xlatep1 oxide
xox_xsfn_xboot_xlaten2 xdut.xsfn.xboot.late_n xdut.xsfn.xboot.late 0 ox_xsfn_xboot_xlaten2 oxide
xox_xsfn_xboot_xlatep2 xdut.xsfn.xboot.late_n xdut.xsfn.xboot.late vdd ox_xsfn_xboot_xlatep2 oxide
xox_xsfn_xboot_xgndn1 xdut.xsfn.xboot.boost xdut.xsfn.xboot.ground 0 ox_xsfn_xboot_xgndn1 oxide
xox_xsfn_xboot_xgndn2 xdut.xsfn.xboot.late xdut.xsfn.xboot.ground 0 ox_xsfn_xboot_xgndn2 oxide
xox_xsfn_xboot_xgndp1 xdut.xsfn.xboot.boost xdut.xsfn.xboot.gnd_mid vdd ox_xsfn_xboot_xgndp1 oxide
xox_xsfn_xboot_xgndp2 xdut.xsfn.xboot.late xdut.xsfn.xboot.ground xdut.xsfn.xboot.gnd_mid ox_xsfn_xboot_xgndp2 oxide
xox_xsfn_xboot_xcharge xdut.xsfn.gate xdut.xsfn.xboot.top vdd ox_xsfn_xboot_xcharge oxide
xox_xsfn_xboot_xprecharge xdut.xsfn.xboot.boost vdd xdut.xsfn.xboot.pre_mid ox_xsfn_xboot_xprecharge oxide
xox_xsfn_xboot_xpreprot vdd xdut.xsfn.xboot.pre_mid xdut.xsfn.gate ox_xsfn_xboot_xpreprot oxide
xox_xsfn_xboot_xkickn xdut.xsfn.xboot.late xdut.xsfn.xboot.kick 0 ox_xsfn_xboot_xkickn oxide
xox_xsfn_xboot_xkickp xdut.xsfn.xboot.late xdut.xsfn.xboot.kick vdd ox_xsfn_xboot_xkickp oxide
xox_xsfn_xboot_xpass xdut.xsfn.xboot.pass_gate xdut.xsfn.gate xdut.xsfn.xboot.top ox_xsfn_xboot_xpass oxide
xox_xsfn_xboot_xpassoff xdut.xsfn.gate xdut.xsfn.xboot.pass_gate xdut.xsfn.xboot.top ox_xsfn_xboot_xpassoff oxide
xox_xsfn_xboot_xpasshold xdut.xsfn.gate xdut.xsfn.xboot.pass_gate xdut.xsfn.xboot.bottom ox_xsfn_xboot_xpasshold oxide
xox_xsfn_xboot_xprot vdd xdut.xsfn.gate xdut.xsfn.xboot.pull_mid ox_xsfn_xboot_xprot oxide
xox_xsfn_xboot_xpull xdut.xsfn.xboot.pull xdut.xsfn.xboot.pull_mid 0 ox_xsfn_xboot_xpull oxide
xox_xsfn_xboot_xground xdut.xsfn.xboot.ground xdut.xsfn.xboot.bottom xdut.xsfn.xboot.pull_mid ox_xsfn_xboot_xground oxide
xox_xsfn_xboot_xtrack xdut.xsfn.gate outn xdut.xsfn.xboot.bottom ox_xsfn_xboot_xtrack oxide

* BOOSTED SWITCH HALVES
xox_xsip1_xmn xdut.p1l inp xdut.bsp ox_xsip1_xmn oxide
xox_xsip2_xmn xdut.p1l inp xdut.bfp ox_xsip2_xmn oxide
xox_xsin1_xmn xdut.p1l inn xdut.bsn ox_xsin1_xmn oxide
xox_xsin2_xmn xdut.p1l inn xdut.bfn ox_xsin2_xmn oxide
xox_xscp_xmn xdut.p2l xdut.bsp vcm ox_xscp_xmn oxide
xox_xscn_xmn xdut.p2l xdut.bsn vcm ox_xscn_xmn oxide
xox_xsap_xmb xdut.gazp outp xdut.tp ox_xsap_xmb oxide
xox_xsan_xmb xdut.gazn outn xdut.tn ox_xsan_xmb oxide
xox_xsfp_xmb xdut.xsfp.gate xdut.bfp outp ox_xsfp_xmb oxide
xox_xsfn_xmb xdut.xsfn.gate xdut.bfn outn ox_xsfn_xmb oxide
xox_xcmfb_xso1_xmn xdut.p2l xdut.xcmfb.rotp xdut.vbx ox_xcmfb_xso1_xmn oxide
xox_xcmfb_xso2_xmn xdut.p2l xdut.xcmfb.robp vcm ox_xcmfb_xso2_xmn oxide
xox_xcmfb_xso5_xmn xdut.p2l xdut.xcmfb.rotn xdut.vbx ox_xcmfb_xso5_xmn oxide
xox_xcmfb_xso6_xmn xdut.p2l xdut.xcmfb.robn vcm ox_xcmfb_xso6_xmn oxide
xox_xcmfb_xsx1_xmn xdut.p2l xdut.xcmfb.rxt1 xdut.vbx ox_xcmfb_xsx1_xmn oxide
xox_xcmfb_xsx2_xmn xdut.p2l xdut.xcmfb.rxb1 xdut.vbn ox_xcmfb_xsx2_xmn oxide
xox_xcmfb_xsx5_xmn xdut.p2l xdut.xcmfb.rxt2 xdut.vbx ox_xcmfb_xsx5_xmn oxide
xox_xcmfb_xsx6_xmn xdut.p2l xdut.xcmfb.rxb2 xdut.vbn ox_xcmfb_xsx6_xmn oxide
xox_xcmfb_xso4_xmn xdut.gazp xdut.xcmfb.robp outp ox_xcmfb_xso4_xmn oxide
xox_xcmfb_xso8_xmn xdut.gazn xdut.xcmfb.robn outn ox_xcmfb_xso8_xmn oxide

.control
set num_threads=1
save vdd_source ox_xbp1_xbstn ox_xbp1_xbstp ox_xbp1_xpln1 ox_xbp1_xpln2 ox_xbp1_xplp1 ox_xbp1_xplp2
+ ox_xbp1_xplinvn ox_xbp1_xplinvp ox_xbp1_xbon1 ox_xbp1_xbon2 ox_xbp1_xbop1 ox_xbp1_xbop2
+ ox_xbp1_xgdn ox_xbp1_xgdp ox_xbp1_xpdn1 ox_xbp1_xpdn2 ox_xbp1_xpdp1 ox_xbp1_xpdp2 ox_xbp1_xd1
+ ox_xbp1_xd2 ox_xbp1_xstart1 ox_xbp1_xstart2 ox_xbp1_xcharge ox_xbp1_xhold ox_xbp1_xpass
+ ox_xbp1_xpassoff ox_xbp1_xpassprot ox_xbp1_xpassplain ox_xbp1_xpasson ox_xbp1_xprot ox_xbp1_xpull
+ ox_xbp1_xground ox_xbp1_xliftn ox_xbp1_xliftp ox_xbp1_xlgn ox_xbp1_xlgp ox_xbp2_xbstn
+ ox_xbp2_xbstp ox_xbp2_xpln1 ox_xbp2_xpln2 ox_xbp2_xplp1 ox_xbp2_xplp2 ox_xbp2_xplinvn
+ ox_xbp2_xplinvp ox_xbp2_xbon1 ox_xbp2_xbon2 ox_xbp2_xbop1 ox_xbp2_xbop2 ox_xbp2_xgdn ox_xbp2_xgdp
+ ox_xbp2_xpdn1 ox_xbp2_xpdn2 ox_xbp2_xpdp1 ox_xbp2_xpdp2 ox_xbp2_xd1 ox_xbp2_xd2 ox_xbp2_xstart1
+ ox_xbp2_xstart2 ox_xbp2_xcharge ox_xbp2_xhold ox_xbp2_xpass ox_xbp2_xpassoff ox_xbp2_xpassprot
+ ox_xbp2_xpassplain ox_xbp2_xpasson ox_xbp2_xprot ox_xbp2_xpull ox_xbp2_xground ox_xbp2_xliftn
+ ox_xbp2_xliftp ox_xbp2_xlgn ox_xbp2_xlgp ox_xsap_xboot_xnandn1 ox_xsap_xboot_xnandn2
+ ox_xsap_xboot_xnandp1 ox_xsap_xboot_xnandp2 ox_xsap_xboot_xinvn ox_xsap_xboot_xinvp
+ ox_xsap_xboot_xpulln ox_xsap_xboot_xpullp ox_xsap_xboot_xlaten1 ox_xsap_xboot_xlatep1
+ ox_xsap_xboot_xlaten2 ox_xsap_xboot_xlatep2 ox_xsap_xboot_xgndn1 ox_xsap_xboot_xgndn2
+ ox_xsap_xboot_xgndp1 ox_xsap_xboot_xgndp2 ox_xsap_xboot_xcharge ox_xsap_xboot_xprecharge
+ ox_xsap_xboot_xpreprot ox_xsap_xboot_xkickn ox_xsap_xboot_xkickp ox_xsap_xboot_xpass
+ ox_xsap_xboot_xpassoff ox_xsap_xboot_xpasshold ox_xsap_xboot_xprot ox_xsap_xboot_xpull
+ ox_xsap_xboot_xground ox_xsap_xboot_xtrack ox_xsan_xboot_xnandn1 ox_xsan_xboot_xnandn2
+ ox_xsan_xboot_xnandp1 ox_xsan_xboot_xnandp2 ox_xsan_xboot_xinvn ox_xsan_xboot_xinvp
+ ox_xsan_xboot_xpulln ox_xsan_xboot_xpullp ox_xsan_xboot_xlaten1 ox_xsan_xboot_xlatep1
+ ox_xsan_xboot_xlaten2 ox_xsan_xboot_xlatep2 ox_xsan_xboot_xgndn1 ox_xsan_xboot_xgndn2
+ ox_xsan_xboot_xgndp1 ox_xsan_xboot_xgndp2 ox_xsan_xboot_xcharge ox_xsan_xboot_xprecharge
+ ox_xsan_xboot_xpreprot ox_xsan_xboot_xkickn ox_xsan_xboot_xkickp ox_xsan_xboot_xpass
+ ox_xsan_xboot_xpassoff ox_xsan_xboot_xpasshold ox_xsan_xboot_xprot ox_xsan_xboot_xpull
+ ox_xsan_xboot_xground ox_xsan_xboot_xtrack ox_xsap_xprote ox_xsap_xpulle ox_xsan_xprote
+ ox_xsan_xpulle ox_xsfp_xboot_xnandn1 ox_xsfp_xboot_xnandn2
+ ox_xsfp_xboot_xnandp1 ox_xsfp_xboot_xnandp2 ox_xsfp_xboot_xinvn ox_xsfp_xboot_xinvp
+ ox_xsfp_xboot_xpulln ox_xsfp_xboot_xpullp ox_xsfp_xboot_xlaten1 ox_xsfp_xboot_xlatep1
+ ox_xsfp_xboot_xlaten2 ox_xsfp_xboot_xlatep2 ox_xsfp_xboot_xgndn1 ox_xsfp_xboot_xgndn2
+ ox_xsfp_xboot_xgndp1 ox_xsfp_xboot_xgndp2 ox_xsfp_xboot_xcharge ox_xsfp_xboot_xprecharge
+ ox_xsfp_xboot_xpreprot ox_xsfp_xboot_xkickn ox_xsfp_xboot_xkickp ox_xsfp_xboot_xpass
+ ox_xsfp_xboot_xpassoff ox_xsfp_xboot_xpasshold ox_xsfp_xboot_xprot ox_xsfp_xboot_xpull
+ ox_xsfp_xboot_xground ox_xsfp_xboot_xtrack ox_xsfn_xboot_xnandn1 ox_xsfn_xboot_xnandn2
+ ox_xsfn_xboot_xnandp1 ox_xsfn_xboot_xnandp2 ox_xsfn_xboot_xinvn ox_xsfn_xboot_xinvp
+ ox_xsfn_xboot_xpulln ox_xsfn_xboot_xpullp ox_xsfn_xboot_xlaten1 ox_xsfn_xboot_xlatep1
+ ox_xsfn_xboot_xlaten2 ox_xsfn_xboot_xlatep2 ox_xsfn_xboot_xgndn1 ox_xsfn_xboot_xgndn2
+ ox_xsfn_xboot_xgndp1 ox_xsfn_xboot_xgndp2 ox_xsfn_xboot_xcharge ox_xsfn_xboot_xprecharge
+ ox_xsfn_xboot_xpreprot ox_xsfn_xboot_xkickn ox_xsfn_xboot_xkickp ox_xsfn_xboot_xpass
+ ox_xsfn_xboot_xpassoff ox_xsfn_xboot_xpasshold ox_xsfn_xboot_xprot ox_xsfn_xboot_xpull
+ ox_xsfn_xboot_xground ox_xsfn_xboot_xtrack ox_xsip1_xmn ox_xsip2_xmn ox_xsin1_xmn ox_xsin2_xmn
+ ox_xscp_xmn ox_xscn_xmn ox_xsap_xmb ox_xsan_xmb ox_xsfp_xmb ox_xsfn_xmb ox_xcmfb_xso1_xmn
+ ox_xcmfb_xso2_xmn ox_xcmfb_xso5_xmn ox_xcmfb_xso6_xmn ox_xcmfb_xsx1_xmn ox_xcmfb_xsx2_xmn
+ ox_xcmfb_xsx5_xmn ox_xcmfb_xsx6_xmn ox_xcmfb_xso4_xmn ox_xcmfb_xso8_xmn
tran 0.5n $&t_end

* WORST DEVICE
* A probe named ox_xbp1_xpass reads device xdut.xbp1.xpass. Every peak goes to oxide_peaks.txt.
let worst = -10
set device = none
foreach probe ox_xbp1_xbstn ox_xbp1_xbstp ox_xbp1_xpln1 ox_xbp1_xpln2 ox_xbp1_xplp1 ox_xbp1_xplp2
+ ox_xbp1_xplinvn ox_xbp1_xplinvp ox_xbp1_xbon1 ox_xbp1_xbon2 ox_xbp1_xbop1 ox_xbp1_xbop2
+ ox_xbp1_xgdn ox_xbp1_xgdp ox_xbp1_xpdn1 ox_xbp1_xpdn2 ox_xbp1_xpdp1 ox_xbp1_xpdp2 ox_xbp1_xd1
+ ox_xbp1_xd2 ox_xbp1_xstart1 ox_xbp1_xstart2 ox_xbp1_xcharge ox_xbp1_xhold ox_xbp1_xpass
+ ox_xbp1_xpassoff ox_xbp1_xpassprot ox_xbp1_xpassplain ox_xbp1_xpasson ox_xbp1_xprot ox_xbp1_xpull
+ ox_xbp1_xground ox_xbp1_xliftn ox_xbp1_xliftp ox_xbp1_xlgn ox_xbp1_xlgp ox_xbp2_xbstn
+ ox_xbp2_xbstp ox_xbp2_xpln1 ox_xbp2_xpln2 ox_xbp2_xplp1 ox_xbp2_xplp2 ox_xbp2_xplinvn
+ ox_xbp2_xplinvp ox_xbp2_xbon1 ox_xbp2_xbon2 ox_xbp2_xbop1 ox_xbp2_xbop2 ox_xbp2_xgdn ox_xbp2_xgdp
+ ox_xbp2_xpdn1 ox_xbp2_xpdn2 ox_xbp2_xpdp1 ox_xbp2_xpdp2 ox_xbp2_xd1 ox_xbp2_xd2 ox_xbp2_xstart1
+ ox_xbp2_xstart2 ox_xbp2_xcharge ox_xbp2_xhold ox_xbp2_xpass ox_xbp2_xpassoff ox_xbp2_xpassprot
+ ox_xbp2_xpassplain ox_xbp2_xpasson ox_xbp2_xprot ox_xbp2_xpull ox_xbp2_xground ox_xbp2_xliftn
+ ox_xbp2_xliftp ox_xbp2_xlgn ox_xbp2_xlgp ox_xsap_xboot_xnandn1 ox_xsap_xboot_xnandn2
+ ox_xsap_xboot_xnandp1 ox_xsap_xboot_xnandp2 ox_xsap_xboot_xinvn ox_xsap_xboot_xinvp
+ ox_xsap_xboot_xpulln ox_xsap_xboot_xpullp ox_xsap_xboot_xlaten1 ox_xsap_xboot_xlatep1
+ ox_xsap_xboot_xlaten2 ox_xsap_xboot_xlatep2 ox_xsap_xboot_xgndn1 ox_xsap_xboot_xgndn2
+ ox_xsap_xboot_xgndp1 ox_xsap_xboot_xgndp2 ox_xsap_xboot_xcharge ox_xsap_xboot_xprecharge
+ ox_xsap_xboot_xpreprot ox_xsap_xboot_xkickn ox_xsap_xboot_xkickp ox_xsap_xboot_xpass
+ ox_xsap_xboot_xpassoff ox_xsap_xboot_xpasshold ox_xsap_xboot_xprot ox_xsap_xboot_xpull
+ ox_xsap_xboot_xground ox_xsap_xboot_xtrack ox_xsan_xboot_xnandn1 ox_xsan_xboot_xnandn2
+ ox_xsan_xboot_xnandp1 ox_xsan_xboot_xnandp2 ox_xsan_xboot_xinvn ox_xsan_xboot_xinvp
+ ox_xsan_xboot_xpulln ox_xsan_xboot_xpullp ox_xsan_xboot_xlaten1 ox_xsan_xboot_xlatep1
+ ox_xsan_xboot_xlaten2 ox_xsan_xboot_xlatep2 ox_xsan_xboot_xgndn1 ox_xsan_xboot_xgndn2
+ ox_xsan_xboot_xgndp1 ox_xsan_xboot_xgndp2 ox_xsan_xboot_xcharge ox_xsan_xboot_xprecharge
+ ox_xsan_xboot_xpreprot ox_xsan_xboot_xkickn ox_xsan_xboot_xkickp ox_xsan_xboot_xpass
+ ox_xsan_xboot_xpassoff ox_xsan_xboot_xpasshold ox_xsan_xboot_xprot ox_xsan_xboot_xpull
+ ox_xsan_xboot_xground ox_xsan_xboot_xtrack ox_xsap_xprote ox_xsap_xpulle ox_xsan_xprote
+ ox_xsan_xpulle ox_xsfp_xboot_xnandn1 ox_xsfp_xboot_xnandn2
+ ox_xsfp_xboot_xnandp1 ox_xsfp_xboot_xnandp2 ox_xsfp_xboot_xinvn ox_xsfp_xboot_xinvp
+ ox_xsfp_xboot_xpulln ox_xsfp_xboot_xpullp ox_xsfp_xboot_xlaten1 ox_xsfp_xboot_xlatep1
+ ox_xsfp_xboot_xlaten2 ox_xsfp_xboot_xlatep2 ox_xsfp_xboot_xgndn1 ox_xsfp_xboot_xgndn2
+ ox_xsfp_xboot_xgndp1 ox_xsfp_xboot_xgndp2 ox_xsfp_xboot_xcharge ox_xsfp_xboot_xprecharge
+ ox_xsfp_xboot_xpreprot ox_xsfp_xboot_xkickn ox_xsfp_xboot_xkickp ox_xsfp_xboot_xpass
+ ox_xsfp_xboot_xpassoff ox_xsfp_xboot_xpasshold ox_xsfp_xboot_xprot ox_xsfp_xboot_xpull
+ ox_xsfp_xboot_xground ox_xsfp_xboot_xtrack ox_xsfn_xboot_xnandn1 ox_xsfn_xboot_xnandn2
+ ox_xsfn_xboot_xnandp1 ox_xsfn_xboot_xnandp2 ox_xsfn_xboot_xinvn ox_xsfn_xboot_xinvp
+ ox_xsfn_xboot_xpulln ox_xsfn_xboot_xpullp ox_xsfn_xboot_xlaten1 ox_xsfn_xboot_xlatep1
+ ox_xsfn_xboot_xlaten2 ox_xsfn_xboot_xlatep2 ox_xsfn_xboot_xgndn1 ox_xsfn_xboot_xgndn2
+ ox_xsfn_xboot_xgndp1 ox_xsfn_xboot_xgndp2 ox_xsfn_xboot_xcharge ox_xsfn_xboot_xprecharge
+ ox_xsfn_xboot_xpreprot ox_xsfn_xboot_xkickn ox_xsfn_xboot_xkickp ox_xsfn_xboot_xpass
+ ox_xsfn_xboot_xpassoff ox_xsfn_xboot_xpasshold ox_xsfn_xboot_xprot ox_xsfn_xboot_xpull
+ ox_xsfn_xboot_xground ox_xsfn_xboot_xtrack ox_xsip1_xmn ox_xsip2_xmn ox_xsin1_xmn ox_xsin2_xmn
+ ox_xscp_xmn ox_xscn_xmn ox_xsap_xmb ox_xsan_xmb ox_xsfp_xmb ox_xsfn_xmb ox_xcmfb_xso1_xmn
+ ox_xcmfb_xso2_xmn ox_xcmfb_xso5_xmn ox_xcmfb_xso6_xmn ox_xcmfb_xsx1_xmn ox_xcmfb_xsx2_xmn
+ ox_xcmfb_xsx5_xmn ox_xcmfb_xsx6_xmn ox_xcmfb_xso4_xmn ox_xcmfb_xso8_xmn
  let peak = vecmax(v($probe))
  echo "$probe $&peak" >> oxide_peaks.txt
  if peak > worst
    let worst = peak
    set device = $probe
  end
end
let oxide_max_v = worst - v(vdd_source)[0]
print oxide_max_v
echo "note: oxide_max_v is set by $device"
.endc
.end
