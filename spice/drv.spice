.subckt goaz_drv VDD VSS P1 P1E P2 PR PRE MODE P1T P1C P1ET P1EC P2T P2C PRT PRC PRET PREC MODET MODEC
* The always-on pass gate on the true path stands in for the extra inverter of the
* complement path, so that xT and xC cross at mid-supply together.

* P1 DRIVER
XINN_P1 p1_inv P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a quarter of the true output nfet
XINP_P1 p1_inv P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ four times the nfet, it charges the true output gate through the pass gate
XBUFN_P1 p1_buf p1_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ trimmed for crossing skew, its fall sets the complement rise
XBUFP_P1 p1_buf p1_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ trimmed for crossing skew, its rise sets the complement fall
XPASSN_P1 p1_inv VDD p1_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the falling edge in the time of XBUFP_P1
XPASSP_P1 p1_inv VSS p1_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge in the time of XBUFN_P1
XTN_P1 P1T p1_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 72 fF of nfet gates and wire, 160 ps edges
XTP_P1 P1T p1_pass VDD VDD sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ three times the nfet for equal edges
XCN_P1 P1C p1_buf VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 102 fF of pfet gates and wire
XCP_P1 P1C p1_buf VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ three times the nfet

* P1E DRIVER
XINN_P1E p1e_inv P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ a quarter of the true output nfet
XINP_P1E p1e_inv P1E VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ four times the nfet
XBUFN_P1E p1e_buf p1e_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBUFP_P1E p1e_buf p1e_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ trimmed for crossing skew
XPASSN_P1E p1e_inv VDD p1e_pass VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ trimmed for crossing skew
XPASSP_P1E p1e_inv VSS p1e_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_P1E P1ET p1e_pass VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 146 fF, switch nfets and pfet dummies
XTP_P1E P1ET p1e_pass VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ trimmed above three times the nfet for crossing skew
XCN_P1E P1EC p1e_buf VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 106 fF, switch pfets and nfet dummies
XCP_P1E P1EC p1e_buf VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ three times the nfet

* P2 DRIVER
XINN_P2 p2_inv P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ a quarter of the true output nfet
XINP_P2 p2_inv P2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ four times the nfet
XBUFN_P2 p2_buf p2_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ trimmed for crossing skew
XBUFP_P2 p2_buf p2_inv VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ trimmed for crossing skew
XPASSN_P2 p2_inv VDD p2_pass VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ passes the falling edge
XPASSP_P2 p2_inv VSS p2_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_P2 P2T p2_pass VSS VSS sky130_fd_pr__nfet_01v8 w=3.35 l=0.15 ad=0.9715 as=0.9715 pd=7.28 ps=7.28 $ 142 fF of nfet gates and wire
XTP_P2 P2T p2_pass VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ three times the nfet
XCN_P2 P2C p2_buf VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 153 fF of pfet gates and wire, the heaviest output
XCP_P2 P2C p2_buf VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 ad=3.132 as=3.132 pd=22.18 ps=22.18 $ three times the nfet

* PR DRIVER
XINN_PR pr_inv PR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XINP_PR pr_inv PR VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ four times the nfet
XBUFN_PR pr_buf pr_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBUFP_PR pr_buf pr_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ its rise sets the complement fall
XPASSN_PR pr_inv VDD pr_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the falling edge
XPASSP_PR pr_inv VSS pr_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_PR PRT pr_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 58 fF, sixteen restore nfets
XTP_PR PRT pr_pass VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ three times the nfet
XCN_PR PRC pr_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 50 fF, sixteen restore pfets
XCP_PR PRC pr_buf VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ three times the nfet

* PRE DRIVER
XINN_PRE pre_inv PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XINP_PRE pre_inv PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ four times the nfet
XBUFN_PRE pre_buf pre_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBUFP_PRE pre_buf pre_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ its rise sets the complement fall
XPASSN_PRE pre_inv VDD pre_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the falling edge
XPASSP_PRE pre_inv VSS pre_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_PRE PRET pre_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 43 fF, twelve small switches
XTP_PRE PRET pre_pass VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the nfet
XCN_PRE PREC pre_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ 49 fF
XCP_PRE PREC pre_buf VDD VDD sky130_fd_pr__pfet_01v8 w=3.45 l=0.15 ad=1.0005 as=1.0005 pd=7.48 ps=7.48 $ three times the nfet

* MODE DRIVER
* MODE is static, but a driver with clock edges costs little here, so it is built like the others.
XINN_MODE mode_inv MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XINP_MODE mode_inv MODE VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ four times the nfet
XBUFN_MODE mode_buf mode_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBUFP_MODE mode_buf mode_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ its rise sets the complement fall
XPASSN_MODE mode_inv VDD mode_pass VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the falling edge
XPASSP_MODE mode_inv VSS mode_pass VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes the rising edge
XTN_MODE MODET mode_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 39 fF, eight small switches
XTP_MODE MODET mode_pass VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ three times the nfet
XCN_MODE MODEC mode_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 43 fF
XCP_MODE MODEC mode_buf VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the nfet
.ends goaz_drv
