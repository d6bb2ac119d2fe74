* hamsff__dfbbp_nand_1: NAND-MSFF with active-low asynchronous SET_B and RESET_B (hand-written from Fig. 2(c),
* set and reset as third NAND inputs); both low gives Q=1
* nfet_01v8 W=0.52 L=0.4, pfet_01v8 W=0.52 L=0.2 in every role (clock inverter, clocked NAND2s, latch,
* output): of the pairs tried (docs/devices.md, study/run.tcl) the lowest supply at the worst of
* tt/sf/fs for the NAND-MSFF; the study's nfet L=0.5 is drawn at L=0.4, the longest gate the
* 0.34 um column pitch takes without widening the cell (study: L=0.35 and 0.5 tied at tt and sf)
* (the kit's pair fails at fs with the 3-high nfet stacks)
.subckt hamsff__dfbbp_nand_1 CLK D SET_B RESET_B VGND VNB VPB VPWR Q
* clock inverter: clkb = !CLK
XI0N clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XI0P clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
* master latch
XA1N0 a1 D n1a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA1P0 a1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XA1N1 n1a clkb n2a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA1P1 a1 clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XA1N2 n2a RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA1P2 a1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XA2N0 a2 a1 n3a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA2P0 a2 a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XA2N1 n3a clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XA2P1 a2 clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQN0 mq a1 n4a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQP0 mq a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQN1 n4a mqb n5a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQP1 mq mqb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQN2 n5a SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQP2 mq SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQBBN0 mqb a2 n7a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQBBP0 mqb a2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQBBN1 n7a mq n6a VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQBBP1 mqb mq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XMQBBN2 n6a RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XMQBBP2 mqb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
* slave latch
XB1N0 b1 mq n1b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB1P0 b1 mq VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XB1N1 n1b CLK n2b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB1P1 b1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XB1N2 n2b RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB1P2 b1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XB2N0 b2 b1 n3b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB2P0 b2 b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XB2N1 n3b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XB2P1 b2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQN0 Q b1 n4b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQP0 Q b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQN1 n4b Qb n5b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQP1 Q Qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQN2 n5b SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQP2 Q SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQBBN0 Qb b2 n7b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQBBP0 Qb b2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQBBN1 n7b Q n6b VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQBBP1 Qb Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
XQBBN2 n6b RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.4
XQBBP2 Qb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.2
.ends
