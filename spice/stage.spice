.subckt goaz_stage VDD VSS INP INN OUTP OUTN VCM IREF P1 P1E P2 P1B P2B PR PRE MODE AOP AON CMTC CMTG
* AOP and AON are the core's outputs and CMTC the first-stage CMFB's tail control. The level above ties
* AOP to OUTP, AON to OUTN and CMTC to CMTG; the loop benches break the three loops there.

* CLOCK DRIVERS
XDRV VDD VSS P1 P1E P2 P1B P2B PR PRE MODE P1T P1C P1ET P1EC P2T P2C P1BT P2BT PRT PRC PRET PREC MODET MODEC goaz_drv

* SHARED BOOSTERS
* P1L drives the input switches, P2L the VCM switches and the CMFB references.
XBP1 P1L P1T P1C P1BT VCM VDD VSS goaz_boost
XBP2 P2L P2T P2C P2BT VCM VDD VSS goaz_boost

* BIAS
XBIAS VDD VSS IREF MODET MODEC VBN VBP VBPC VBX VBNC TR goaz_bias

* OP-AMP CORE
XOTA VDD VSS TN TP AOP AON X1 X2 CMO CMTG VCM VBN VBP VBPC VBNC TR PRT MODET MODEC goaz_ota

* COMMON-MODE FEEDBACK
XCMFB VDD VSS OUTP OUTN X1 X2 CMO CMTC VCM VBN VBX P1T P1C P2L P2C GAZP GAZN P1EC PRT PRC MODET PRET PREC goaz_cmfb

* SAMPLING NETWORK, POSITIVE SIDE
* TP is the top plate of the INP side and the core's inverting input, so OUTP = VCM + 2 (INP - VCM).
XCSP1 TP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ Cs, four 125 fF units
XCSP2 TP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP3 TP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP4 TP BSP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP1 TP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ Cf, four units matched to Cs
XCFP2 TP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP3 TP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFP4 TP BFP sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XSIP1 INP BSP P1L P1C VDD VSS goaz_tg_in
XSIP2 INP BFP P1L P1C VDD VSS goaz_tg_in
XSCP BSP VCM P2L P2C VDD VSS goaz_tg_cm
XSFP BFP OUTP P2T P2C P2BT VDD VSS goaz_tg_fb
XSAP OUTP TP P1ET P1EC P1BT GAZP VDD VSS goaz_tg_az

* SAMPLING NETWORK, NEGATIVE SIDE
XCSN1 TN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN2 TN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN3 TN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN4 TN BSN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN1 TN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN2 TN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN3 TN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCFN4 TN BFN sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XSIN1 INN BSN P1L P1C VDD VSS goaz_tg_in
XSIN2 INN BFN P1L P1C VDD VSS goaz_tg_in
XSCN BSN VCM P2L P2C VDD VSS goaz_tg_cm
XSFN BFN OUTN P2T P2C P2BT VDD VSS goaz_tg_fb
XSAN OUTN TN P1ET P1EC P1BT GAZN VDD VSS goaz_tg_az

* RESET TO VCM
* Inputs and outputs of the core start at VCM, so the stage cannot wake up in the state with both at ground.
XRTP TP VCM PRET PREC VDD VSS goaz_tg_pre
XRTN TN VCM PRET PREC VDD VSS goaz_tg_pre
XROP OUTP VCM PRET PREC VDD VSS goaz_tg_pre
XRON OUTN VCM PRET PREC VDD VSS goaz_tg_pre

* WIRE LOADS
CWTP TP VSS 20f
CWTN TN VSS 20f
CWBSP BSP VSS 15f
CWBFP BFP VSS 15f
CWBSN BSN VSS 15f
CWBFN BFN VSS 15f
CWOP OUTP VSS 30f
CWON OUTN VSS 30f
CWP1L P1L VSS 30f
CWP2L P2L VSS 30f
CWGAZP GAZP VSS 10f
CWGAZN GAZN VSS 10f
.ends goaz_stage
