* hamsff__dfxtp_nand_1: NAND-MSFF, positive-edge D flip-flop (hand-written from Fig. 2(c))
* nfet_01v8 W=0.52 L=0.4, pfet_01v8 W=0.52 L=0.2 in every role (clock inverter, clocked NAND2s, latch,
* output): of the pairs tried (docs/devices.md, study/run.tcl) the lowest supply at the worst of
* tt/sf/fs for the NAND-MSFF; the study's nfet L=0.5 is drawn at L=0.4, the longest gate the
* 0.34 um column pitch takes without widening the cell (study: L=0.35 and 0.5 tied at tt and sf)
* (the kit's pair fails at fs with the 3-high nfet stacks)
.subckt hamsff__dfxtp_nand_1 CLK D VGND VNB VPB VPWR Q
* clock inverter: clkb = !CLK
XI0N clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XI0P clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
* master latch, open while CLK low
XA1NA a1 D n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA1NB n1 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA1PA a1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XA1PB a1 clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XA2NA a2 a1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA2NB n2 clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA2PA a2 a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XA2PB a2 clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQNA mq a1 n3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQNB n3 mqb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQPA mq a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQPB mq mqb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQBNA mqb mq n4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQBNB n4 a2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQBPA mqb mq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQBPB mqb a2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
* slave latch, open while CLK high
XB1NA b1 CLK n5 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB1NB n5 mq VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB1PA b1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XB1PB b1 mq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XB2NA b2 b1 n6 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB2NB n6 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB2PA b2 b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XB2PB b2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQNA Q b1 n7 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQNB n7 Qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQPA Q b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQPB Q Qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQBNA Qb Q n8 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQBNB n8 b2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQBPA Qb Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQBPB Qb b2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
.ends
