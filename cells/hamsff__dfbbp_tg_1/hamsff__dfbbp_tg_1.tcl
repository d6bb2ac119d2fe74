# hamsff__dfbbp_tg_1: TG-MSFF with asynchronous active-low SET_B and RESET_B, drive 1.
# The plain TG-MSFF with its four latch inverters made NAND2s:
#   m2=NAND(m1,RESET_B)  m3=NAND(m2,SET_B)  Q=NAND(s1,SET_B)  s3=NAND(Q,RESET_B)
# SET_B low forces Q=1 directly; RESET_B low forces m2=1 and s3=1, so s1=1 and Q=0
# through whichever transmission gate is on.  Both low: Q=1 (as sky130_fd_sc_hd__dfbbp_1).
# Row A holds the clock inverters and the master, row B the slave; the master's and
# slave's NANDs stand one above the other so RESET_B and SET_B each cross the VPWR rail
# on one shared gate column, as the clocks do between the two TG pairs.
hamsff::cell hamsff__dfbbp_tg_1 {CLK input D input SET_B input RESET_B input Q output} {
    {c clkb clkb} {g CLK CLK clk}   {c VGND VPWR} {g clkb clkb clk} {c clki clki} {g - -}
    {c D -}       {g clkb - pass}    {c m1 D}      {g clki clki pass} {c m3 m1}     {g - clkb pass}
    {c - m3}      {g - |m2}     {c m2 m2}     {g m1 m1 fwd}     {c n1 VPWR}   {g RESET_B RESET_B fwd}
    {c VGND m2}   {g - -}       {c m3 m3}     {g m2 m2 keep}     {c n5 VPWR}   {g SET_B SET_B keep}
    {c VGND m3}
} {
    {c - -}       {g - -}       {c - -}       {g - -}       {c - s3}      {g - clki pass}
    {c s3 s1}     {g clkb clkb pass} {c s1 m2}     {g clki - pass}    {c m2 -}      {g - -}
    {c - -}       {g - |m2}     {c s3 s3}     {g Q Q keep}       {c n4 VPWR}   {g RESET_B RESET_B keep}
    {c VGND s3}   {g - -}       {c Q Q}       {g s1 s1 out}     {c n6 VPWR}   {g SET_B SET_B out}
    {c VGND Q}
} {fault_net m2}
