* Planted fault of tests/check_glitch.tcl: hamsff__dfbbp_c2mos_1's schematic without its glitch fix
* (CN1 back to the clocked inverter CI1 m1=!D: XC1PB and XC1NB removed, XC1NI to VGND), with the
* cell's own devices; with RESET_B low, Q rises on each rising CLK.
* hamsff__dfbbp_c2mos_1: C2MOS-MSFF with active-low asynchronous SET_B and RESET_B (hand-written from Fig. 2(b),
* keepers made clocked NAND2s, latch inverters NAND2s); both low gives Q=1
* nfet_01v8 W=0.52 L=0.15, pfet_01v8_hvt W=0.84 L=0.15 in every role (clock inverters, pass/clocked devices,
* latch, keepers, output): of the pairs tried (docs/devices.md, study/run.tcl) the lowest
* supply at the worst of tt/sf/fs for this topology at the least energy and no extra area
.subckt hamsff__dfbbp_c2mos_1 CLK D SET_B RESET_B VGND VNB VPB VPWR Q
* clock inverters: clkb = !CLK, clki = CLK
XI0N clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI0P clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI1N clki clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI1P clki clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* master: CN1 m1=NAND(D,RESET_B) (CLK low), I2 m2=NAND(m1,SET_B), CN2 m1=NAND(m2,RESET_B) (CLK high)
* (CN1 was CI1 = !D: RESET_B then reached the master only through CN2, with CLK high, so on
* each rising CLK the slave passed the stale m2 = D to Q before CN2 reset the master)
XC1PI xC1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC1PC m1 clki xC1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC1NI yC1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC1NC m1 clkb yC1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI2NA m2 m1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI2NB n1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI2PA m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI2PB m2 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2PA xC2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2PB xC2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2PC m1 clkb xC2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2NC m1 clki yC2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC2NA yC2 m2 zC2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC2NB zC2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* slave: CI3 s1=!m2 (CLK high), I4 Q=NAND(s1,SET_B), CN4 s1=NAND(Q,RESET_B) (CLK low)
XC3PI xC3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC3PC s1 clkb xC3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC3NI yC3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC3NC s1 clki yC3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI4NA Q s1 n6 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI4NB n6 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI4PA Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI4PB Q SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC4PA xC4 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC4PB xC4 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC4PC s1 clki xC4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC4NC s1 clkb yC4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC4NA yC4 Q zC4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC4NB zC4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
