# The role of every device of every hand-written schematic (cells/<cell>/<cell>.spice),
# the one place the device study (study/device_study.tcl) reads them from.  Instance names
# are listed without their leading X; a schematic device missing here, or a name here
# missing from the schematic, is an error (study::roles_of checks both ways).
#   clk   the local clock inverters (clkb = !CLK, clki = CLK)
#   pass  what the clock opens and closes: transmission gates (TG), clocked forward
#         inverters (C2MOS CI1, CI3), clocked NAND2s (NAND A1, A2, B1, B2)
#   fwd   the latch's forward inverter/NAND that stays inside the cell (TG I2, C2MOS I2,
#         NAND master latch MQ, MQB)
#   keep  feedback inverters/NANDs and clocked keepers (TG I3, I5; C2MOS CI2, CI4; NAND
#         slave Qb)
#   out   the stage that drives Q
namespace eval study {
    variable roles {
        hamsff__dfxtp_tg_1 {
            clk  {I0N I0P I1N I1P}
            pass {T1N T1P T2N T2P T3N T3P T4N T4P}
            fwd  {I2N I2P}
            keep {I3N I3P I5N I5P}
            out  {I4N I4P}
        }
        hamsff__dfbbp_tg_1 {
            clk  {I0N I0P I1N I1P}
            pass {T1N T1P T2N T2P T3N T3P T4N T4P}
            fwd  {I2NA I2NB I2PA I2PB}
            keep {I3NA I3NB I3PA I3PB I5NA I5NB I5PA I5PB}
            out  {I4NA I4NB I4PA I4PB}
        }
        hamsff__dfxtp_c2mos_1 {
            clk  {I0N I0P I1N I1P}
            pass {C1PI C1PC C1NI C1NC C3PI C3PC C3NI C3NC}
            fwd  {I2N I2P}
            keep {C2PI C2PC C2NI C2NC C4PI C4PC C4NI C4NC}
            out  {I4N I4P}
        }
        hamsff__dfbbp_c2mos_1 {
            clk  {I0N I0P I1N I1P}
            pass {C1PI C1PB C1PC C1NI C1NB C1NC C3PI C3PC C3NI C3NC}
            fwd  {I2NA I2NB I2PA I2PB}
            keep {C2PA C2PB C2PC C2NC C2NA C2NB C4PA C4PB C4PC C4NC C4NA C4NB}
            out  {I4NA I4NB I4PA I4PB}
        }
        hamsff__dfxtp_nand_1 {
            clk  {I0N I0P}
            pass {A1NA A1NB A1PA A1PB A2NA A2NB A2PA A2PB B1NA B1NB B1PA B1PB B2NA B2NB B2PA B2PB}
            fwd  {MQNA MQNB MQPA MQPB MQBNA MQBNB MQBPA MQBPB}
            keep {QBNA QBNB QBPA QBPB}
            out  {QNA QNB QPA QPB}
        }
        hamsff__dfbbp_nand_1 {
            clk  {I0N I0P}
            pass {A1N0 A1P0 A1N1 A1P1 A1N2 A1P2 A2N0 A2P0 A2N1 A2P1 B1N0 B1P0 B1N1 B1P1 B1N2 B1P2 B2N0 B2P0 B2N1 B2P1}
            fwd  {MQN0 MQP0 MQN1 MQP1 MQN2 MQP2 MQBBN0 MQBBP0 MQBBN1 MQBBP1 MQBBN2 MQBBP2}
            keep {QBBN0 QBBP0 QBBN1 QBBP1 QBBN2 QBBP2}
            out  {QN0 QP0 QN1 QP1 QN2 QP2}
        }
    }
}
