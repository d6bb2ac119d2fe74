* hamsff__dfbbp_tg_1: TG-MSFF with active-low asynchronous SET_B and RESET_B (hand-written from Fig. 2(a),
* latch inverters made NAND2s); both low gives Q=1
* nfet_01v8 W=0.52 L=0.15, pfet_01v8_hvt W=0.84 L=0.15 in every role (clock inverters, pass/clocked devices,
* latch, keepers, output): of the pairs tried (docs/devices.md, study/run.tcl) the lowest
* supply at the worst of tt/sf/fs for this topology at the least energy and no extra area
.subckt hamsff__dfbbp_tg_1 CLK D SET_B RESET_B VGND VNB VPB VPWR Q
* clock inverters: clkb = !CLK, clki = CLK
XI0N clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI0P clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI1N clki clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI1P clki clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* master: TG1 D->m1 (CLK low), m2=NAND(m1,RESET_B), m3=NAND(m2,SET_B), TG2 m3->m1 (CLK high)
XT1N D clkb m1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT1P D clki m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI2NA m2 m1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI2NB n1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI2PA m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI2PB m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI3NA m3 m2 n5 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI3NB n5 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI3PA m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI3PB m3 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT2N m3 clki m1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT2P m3 clkb m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* slave: TG3 m2->s1 (CLK high), Q=NAND(s1,SET_B), s3=NAND(Q,RESET_B), TG4 s3->s1 (CLK low)
XT3N m2 clki s1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT3P m2 clkb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI4NA Q s1 n6 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI4NB n6 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI4PA Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI4PB Q SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI5NA s3 Q n4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI5NB n4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI5PA s3 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI5PB s3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT4N s3 clkb s1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT4P s3 clki s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
