# Characterisation settings.  The corners themselves are hamsff::liberty_corners in
# tech/hamsff_tech.tcl; their slew and load indices are measured on kit cells at each
# corner by char/index.tcl (build/char/index/<corner>.tcl), so a new corner needs no line
# here.  `corner_settings` may override an index for one corner: name {slews {..} loads {..}}.
namespace eval hamsffchar {
    variable corner_settings {}
    # 7x7 delay, transition and power tables (the kit's del_1_7_7)
    variable table_points 7
    # heaviest load index: this many kit inv_1 inputs (the kit's _1 flops allow ~0.16 pF at
    # 1.8 V, about 64 inv_1 inputs)
    variable fanout_max 64
    # slowest slew index: a kit inv_1 driving this many inv_1 inputs.  Into 64 the edge took
    # 74 ms at ss -40 C 0.5 V, where a clock that slow races through the TG and C2MOS latches
    # (CLK->Q failed in 5 of 6 cells); into 16 it is 0.4 ns at tt 1.8 V and ~18 ms there.
    variable slew_fanout 16
    # Constraint tables (setup, hold, recovery, removal, non-sequential) are 3x3 over these
    # entries of the slew index: related pin x constrained pin; min_pulse_width 1-D over them.
    variable constraint_points {0 3 6}
    # Push-out criterion of setup, hold, recovery, non_seq_hold and min_pulse_width: the
    # CLK->Q (or async->Q) delay at the middle load may grow by at most this fraction over its
    # value with the data far from the edge, and Q must end at the value the model gives.
    # Removal and non_seq_setup: Q must stay within 10 % of VDD of its level.
    variable pushout 0.10
    # Search resolution: every constraint is bracketed to this fraction of the cell's smallest
    # CLK->Q delay at the middle load over the constraint tables' clock slews (the value
    # written is the passing end of the bracket).
    variable resolution 0.02
    # Maximum transient time step: this fraction of the smallest delay of the arcs a
    # transient measures (the step scales with the arc, not with the stimulus length).
    variable step_fraction 1.0
    variable search_step_fraction 1.0
    # Leakage: each state is held this many times the cell's largest CLK->Q delay before its
    # supply current is averaged (over the last fifth): long enough for every internal node
    # to settle (checked: the average of the fourth fifth may differ by at most 2 %).
    variable leak_hold 4000
    # The build also characterises this cell at this corner with every maximum time step
    # scaled, and char/stepcheck.tcl compares the two (tests/check_char_step.tcl).
    variable stepcheck {hamsff__dfxtp_tg_1 tt_025C_0v50 0.5}
}
