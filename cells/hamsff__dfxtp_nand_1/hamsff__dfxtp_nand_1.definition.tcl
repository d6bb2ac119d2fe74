# hamsff__dfxtp_nand_1: what the cell is (read through cells/cells.tcl by every consumer).
hamsff::describe hamsff__dfxtp_nand_1 {
    summary   "positive-edge D flip-flop (NAND-MSFF, Fig. 2(c))"
    topology  nand
    drive     1
    footprint dfxtp
    kit_peer  sky130_fd_sc_hd__dfxtp_1
    pins {
        CLK {role clock edge rising}
        D   {role data}
        Q   {role output function IQ}
    }
    ff {next_state D clocked_on CLK}
}
