# hamsff__dfxtp_tg_1: what the cell is (read through cells/cells.tcl by every consumer).
hamsff::describe hamsff__dfxtp_tg_1 {
    summary   "positive-edge D flip-flop (TG-MSFF, Fig. 2(a))"
    topology  tg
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
