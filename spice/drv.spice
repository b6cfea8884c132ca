.subckt goaz_drv VDD VSS P1 P1E P2 P1B P2B PR PRE MODE P1T P1C P1ET P1EC P2T P2C P1BT P2BT PRT PRC PRET PREC MODET MODEC
* The always-on pass gate on the true path stands in for the extra inverter of the
* complement path, so that xT and xC cross at mid-supply together.

* P1 DRIVER
XINN_P1 p1_inv P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the complement buffer
XINP_P1 p1_inv P1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBUFN_P1 p1_buf p1_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ a quarter of the complement output
XBUFP_P1 p1_buf p1_inv VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XPASSN_P1 p1_inv VDD p1_pass VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trimmed for crossing skew
XPASSP_P1 p1_inv VSS p1_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTN_P1 P1T p1_pass VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ six plain small nfets, booster inputs and wire, about 100 fF
XTP_P1 P1T p1_pass VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ three times the nfet for equal edges
XCN_P1 P1C p1_buf VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ pfets of the four input and six small switches, about 260 fF
XCP_P1 P1C p1_buf VDD VDD sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ three times the nfet

* P1E DRIVER
XINN_P1E p1e_inv P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XINP_P1E p1e_inv P1E VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XBUFN_P1E p1e_buf p1e_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUFP_P1E p1e_buf p1e_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPASSN_P1E p1e_inv VDD p1e_pass VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ trimmed for crossing skew
XPASSP_P1E p1e_inv VSS p1e_pass VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN_P1E P1ET p1e_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ bootstrap inputs, plain auto-zero nfets, pfet dummies and wire, about 45 fF
XTP_P1E P1ET p1e_pass VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ three times the nfet
XCN_P1E P1EC p1e_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ auto-zero pfets, nfet dummies and the two refresh pfets, about 60 fF
XCP_P1E P1EC p1e_buf VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three times the nfet

* P2 DRIVER
XINN_P2 p2_inv P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XINP_P2 p2_inv P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XBUFN_P2 p2_buf p2_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ a quarter of the complement output
XBUFP_P2 p2_buf p2_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPASSN_P2 p2_inv VDD p2_pass VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ trimmed for crossing skew
XPASSP_P2 p2_inv VSS p2_pass VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN_P2 P2T p2_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ booster and bootstrap inputs, plain feedback nfets and wire, about 55 fF
XTP_P2 P2T p2_pass VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ three times the nfet
XCN_P2 P2C p2_buf VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ pfets of the common-mode, feedback and small switches, about 110 fF
XCP_P2 P2C p2_buf VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ three times the nfet

* BOOST PHASE DRIVERS
* The boost lines need no complement, so they are plain buffers.
XB1N_P1B p1b_inv P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB1P_P1B p1b_inv P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XB1C_P1B p1b_inv VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, a slower edge here kicks P1BT less through XTN_P1B and XTP_P1B
XTN_P1B P1BT p1b_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ booster and two bootstrap inputs and wire, about 40 fF
XTP_P1B P1BT p1b_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XTC_P1B P1BT VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, damps the fall of P1BT
XB1N_P2B p2b_inv P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB1P_P2B p2b_inv P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XB1C_P2B p2b_inv VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XB1C_P1B
XTN_P2B P2BT p2b_inv VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ booster and two bootstrap inputs and wire, about 40 fF
XTP_P2B P2BT p2b_inv VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XTC_P2B P2BT VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XTC_P1B

* PR DRIVER
XINN_PR pr_inv PR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XINP_PR pr_inv PR VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ four times the nfet
XBUFN_PR pr_buf pr_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBUFP_PR pr_buf pr_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPASSN_PR pr_inv VDD pr_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the falling edge
XPASSP_PR pr_inv VSS pr_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_PR PRT pr_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ sixteen restore nfets, four refresh nfets and wire
XTP_PR PRT pr_pass VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ three times the nfet
XCN_PR PRC pr_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ the four refresh pfets of the first-stage loop
XCP_PR PRC pr_buf VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* PRE DRIVER
* PRE is static in operation, so its outputs take 0.3 ns edges.
XINN_PRE pre_inv PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XINP_PRE pre_inv PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XBUFN_PRE pre_buf pre_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBUFP_PRE pre_buf pre_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPASSN_PRE pre_inv VDD pre_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the falling edge
XPASSP_PRE pre_inv VSS pre_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_PRE PRET pre_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twelve preset nfets and wire, about 110 fF
XTP_PRE PRET pre_pass VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three times the nfet
XCN_PRE PREC pre_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ twelve preset pfets and wire
XCP_PRE PREC pre_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ three times the nfet

* MODE DRIVER
* MODE is static, so its outputs take 0.3 ns edges.
XINN_MODE mode_inv MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XINP_MODE mode_inv MODE VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XBUFN_MODE mode_buf mode_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBUFP_MODE mode_buf mode_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XPASSN_MODE mode_inv VDD mode_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the falling edge
XPASSP_MODE mode_inv VSS mode_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_MODE MODET mode_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about forty small static switches and wire
XTP_MODE MODET mode_pass VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ three times the nfet
XCN_MODE MODEC mode_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XCP_MODE MODEC mode_buf VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ three times the nfet
.ends goaz_drv
