* hamsff__dfxtp_nand_1: NAND-MSFF, positive-edge D flip-flop (hand-written from Fig. 2(c))
* nfet_01v8_lvt W=0.52, pfet_01v8 W=0.84, L=0.15 everywhere (see docs/devices.md)
.subckt hamsff__dfxtp_nand_1 CLK D VGND VNB VPB VPWR Q
* clock inverter: clkb = !CLK
XI0N clkb CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XI0P clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master latch, open while CLK low
XA1NA a1 D n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XA1NB n1 clkb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XA1PA a1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA1PB a1 clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA2NA a2 a1 n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XA2NB n2 clkb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XA2PA a2 a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XA2PB a2 clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMQNA mq a1 n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMQNB n3 mqb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMQPA mq a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMQPB mq mqb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMQBNA mqb mq n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMQBNB n4 a2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMQBPA mqb mq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMQBPB mqb a2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave latch, open while CLK high
XB1NA b1 CLK n5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XB1NB n5 mq VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XB1PA b1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB1PB b1 mq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2NA b2 b1 n6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XB2NB n6 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XB2PA b2 b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2PB b2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQNA Q b1 n7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XQNB n7 Qb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XQPA Q b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQPB Q Qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQBNA Qb Q n8 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XQBNB n8 b2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XQBPA Qb Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XQBPB Qb b2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
