# hamsff__dfbbp_c2mos_1: C2MOS-MSFF with asynchronous active-low SET_B and RESET_B, drive 1.
# The keepers become clocked NAND2s and the latch inverters NAND2s:
#   CN1 m1=NAND(D,RESET_B) (CLK low)   I2 m2=NAND(m1,SET_B)   CN2 m1=NAND(m2,RESET_B) (CLK high)
# (CN1 takes RESET_B too: with it only in CN2, open while CLK is high, the slave passed the
# stale master to Q on each rising CLK while RESET_B held Q low, a glitch to 1.5 V at 1.8 V)
#   CI3 s1=!m2 (CLK high) I4 Q=NAND(s1,SET_B)    CN4 s1=NAND(Q,RESET_B)  (CLK low)
# SET_B low forces Q=1 (and m2=1); RESET_B low forces s1=1 while CLK is low and m1=1
# in both phases, so Q=0.  Both low: Q=1 (as sky130_fd_sc_hd__dfbbp_1).
# Row A: clock inverters and master; row B: slave, its NANDs under the master's so
# SET_B and RESET_B cross on shared gate columns; clkb and clki cross on li1 at the left.
# CN1 stands at the right end beside CN2, whose RESET_B gate it reaches on a short track
# (at the left, where CI1 stood, no track was left for RESET_B in either row); the
# columns it left in row A and the ones row B lacks at the end stay empty.
hamsff::cell hamsff__dfbbp_c2mos_1 {CLK input D input SET_B input RESET_B input Q output} {
    {c clkb clkb} {g CLK CLK clk}   {c VGND VPWR} {g clkb clkb clk} {c clki clki} {g - -}
    {c - -}       {g - -}       {c - -}       {g - -}       {c - -}       {g - -}
    {c - -}       {g - |m2}     {c m2 m2}     {g m1 m1 fwd}     {c n1 VPWR}   {g SET_B SET_B fwd}
    {c VGND m2}   {g - -}       {c m1 -}      {g clki - keep}    {c - x2}      {g m2 m2 keep}
    {c - VPWR}    {g RESET_B RESET_B keep} {c VGND x2} {g - clkb keep} {c m1 m1}
    {g clkb = pass}    {c - -}       {g = clki pass}    {c - xC1}     {g D D pass}       {c - VPWR}
    {g RESET_B RESET_B pass} {c VGND xC1}
} {
    {c - |clkb}   {g - -}       {c - -}       {g - -}       {c - |clki}   {g - -}
    {c VGND VPWR} {g m2 m2 pass}     {c - -}       {g clki = pass}    {c s1 -}      {g - clkb pass}
    {c - s1}      {g - |m2}     {c Q Q}       {g s1 s1 out}     {c n6 VPWR}   {g SET_B SET_B out}
    {c VGND Q}    {g - -}       {c s1 -}      {g clkb - keep}    {c - x4}      {g Q Q keep}
    {c - VPWR}    {g RESET_B RESET_B keep} {c VGND x4} {g - clki keep} {c - s1}
    {g - -}       {c - -}       {g - -}       {c - -}       {g - -}       {c - -}
    {g - -}       {c - -}
} {fault_net m2}
