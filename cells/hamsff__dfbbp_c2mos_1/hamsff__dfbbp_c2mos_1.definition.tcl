# hamsff__dfbbp_c2mos_1: what the cell is (read through cells/cells.tcl by every consumer).
# With SET_B and RESET_B both low, Q is 1 (as sky130_fd_sc_hd__dfbbp_1).
hamsff::describe hamsff__dfbbp_c2mos_1 {
    summary   "positive-edge D flip-flop, asynchronous active-low set and reset (C2MOS-MSFF, Fig. 2(b))"
    topology  c2mos
    drive     1
    footprint dfbbp
    kit_peer  sky130_fd_sc_hd__dfbbp_1
    pins {
        CLK     {role clock edge rising}
        D       {role data}
        SET_B   {role preset active low}
        RESET_B {role clear active low}
        Q       {role output function IQ}
    }
    ff {next_state D clocked_on CLK clear !RESET_B preset !SET_B clear_preset_var1 H clear_preset_var2 L}
}
