* hamsff__dfxtp_c2mos_1: C2MOS-MSFF, positive-edge D flip-flop (hand-written from Fig. 2(b))
* nfet_01v8 W=0.52 L=0.15, pfet_01v8_hvt W=0.84 L=0.15 in every role (clock inverters, pass/clocked devices,
* latch, keepers, output): of the pairs tried (docs/devices.md, study/run.tcl) the lowest
* supply at the worst of tt/sf/fs for this topology at the least energy and no extra area
.subckt hamsff__dfxtp_c2mos_1 CLK D VGND VNB VPB VPWR Q
* clock inverters: clkb = !CLK, clki = CLK
XI0N clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI0P clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI1N clki clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI1P clki clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* CI1: m1 = !D while CLK low
XC1PI x1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC1PC m1 clki x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC1NI y1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC1NC m1 clkb y1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* I2: m2 = !m1
XI2N m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI2P m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* CI2: m1 = !m2 while CLK high (master keeper)
XC2PI x2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2PC m1 clkb x2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC2NI y2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC2NC m1 clki y2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* CI3: s1 = !m2 while CLK high
XC3PI x3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC3PC s1 clkb x3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC3NI y3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC3NC s1 clki y3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* I4: Q = !s1
XI4N Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI4P Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* CI4: s1 = !Q while CLK low (slave keeper)
XC4PI x4 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC4PC s1 clki x4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XC4NI y4 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XC4NC s1 clkb y4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
