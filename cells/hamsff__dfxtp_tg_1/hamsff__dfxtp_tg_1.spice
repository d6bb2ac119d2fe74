* hamsff__dfxtp_tg_1: TG-MSFF, positive-edge D flip-flop (hand-written from Fig. 2(a))
* nfet_01v8 W=0.52 L=0.15, pfet_01v8_hvt W=0.84 L=0.15 in every role (clock inverters, pass/clocked devices,
* latch, keepers, output): of the pairs tried (docs/devices.md, study/run.tcl) the lowest
* supply at the worst of tt/sf/fs for this topology at the least energy and no extra area
.subckt hamsff__dfxtp_tg_1 CLK D VGND VNB VPB VPWR Q
* clock inverters: clkb = !CLK, clki = CLK
XI0N clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI0P clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI1N clki clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI1P clki clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* master: TG1 D->m1 open while CLK low, I2 m1->m2, I3 m2->m3, TG2 m3->m1 while CLK high
XT1N D clkb m1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT1P D clki m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI2N m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI2P m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI3N m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI3P m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT2N m3 clki m1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT2P m3 clkb m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* slave: TG3 m2->s1 while CLK high, I4 s1->Q, I5 Q->s3, TG4 s3->s1 while CLK low
XT3N m2 clki s1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT3P m2 clkb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI4N Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI4P Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XI5N s3 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XI5P s3 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XT4N s3 clkb s1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XT4P s3 clki s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
