# Per-corner characterisation settings, keyed by the Liberty corner names of
# tech/hamsff_tech.tcl (hamsff::liberty_corners).  All times in ns, loads in pF.
#   T      the time scale of a stimulus: clock edges at T (initialise) and 3T (measured);
#          must exceed the slowest CLK->Q plus the widest input ramp.
#   slews  input transition index (20-80 %), used for CLK (delay, constraint and power
#          tables) and for SET_B/RESET_B (their ->Q arcs); D and the async pins use the
#          middle value when they are the constrained pin.
#   loads  output load index (pF).
#   maxtran default_max_transition (ns).
# At 0.5 V a kit inv_1 driving 15 fF takes about 0.5 us (tt) and 1.3 us (ss) for its
# 20-80 % edge and a flop's CLK->Q is 1-4 us, so the 0.5 V indices are in the us range.
# With the kit's device pair a set/reset cell takes over 36 us from RESET_B to Q at ss
# 0.5 V, so T there is 300 us (100 us at tt).
namespace eval hamsffchar {
    variable corner_settings {
        tt_025C_1v80 {T 3      slews {0.02 0.15 0.6}     loads {0.002 0.015 0.06} maxtran 1.5}
        ss_100C_1v60 {T 6      slews {0.04 0.3 1.2}      loads {0.002 0.015 0.06} maxtran 3.0}
        tt_025C_0v50 {T 100000 slews {50 800 5000}      loads {0.002 0.015 0.06} maxtran 15000}
        ss_025C_0v50 {T 300000 slews {150 2400 15000}   loads {0.002 0.015 0.06} maxtran 45000}
    }
    # Push-out criterion of setup, hold, recovery and min_pulse_width: the CLK->Q delay
    # (at the middle load) may grow by at most this fraction over its value with the
    # data far from the clock edge, and Q must end at the right value.
    variable pushout 0.10
    # Bisection steps over the window -(d+W)..2(d+W) (d: CLK->Q delay, W: both input ramps): resolution 3(d+W)/2^n.
    variable bisect_steps 6
}
namespace eval hamsffchar {
    # Maximum transient time step: T/table_steps for the table runs (delays, transitions,
    # energies, capacitances, leakage), T/search_steps inside the bisections, where the
    # answer is quantised to 0.9T/2^bisect_steps anyway (the push-out reference delay
    # comes from the table runs; the coarser step moves a delay by well under 1 %).
    variable table_steps 200.0
    variable search_steps 100.0
    # the leakage run holds DC states for T each (its ramps last T/50)
    variable leak_steps 25.0
}
namespace eval hamsffchar {
    # Constraint tables (setup, hold, recovery, removal) are indexed by these entries of
    # `slews` (the clock's transition); the constrained pin has the middle slew.
    variable constraint_points {0 2}
}
