# hamsff__dfbbp_nand_1: NAND-MSFF with asynchronous active-low SET_B and RESET_B, drive 1.
# The plain NAND-MSFF with RESET_B and SET_B as third inputs (NAND3s):
#   master: a1=NAND3(D,clkb,RESET_B) a2=NAND(a1,clkb) mq=NAND3(a1,mqb,SET_B) mqb=NAND3(a2,mq,RESET_B)
#   slave:  b1=NAND3(mq,CLK,RESET_B) b2=NAND(b1,CLK)  Q=NAND3(b1,Qb,SET_B)   Qb=NAND3(b2,Q,RESET_B)
# Both low: Q=1 (as sky130_fd_sc_hd__dfbbp_1).  The two latches are drawn alike, one
# per row, so SET_B and RESET_B line up on shared gate columns; CLK and mq cross on li1.
hamsff::cell hamsff__dfbbp_nand_1 {CLK input D input SET_B input RESET_B input Q output} {
    {c clkb clkb} {g CLK CLK clk}   {c VGND VPWR} {g RESET_B RESET_B pass} {c n2a a1} {g clkb clkb pass}
    {c n1a VPWR}  {g D D pass}       {c a1 a1}     {g - |mq}     {c a2 a2}     {g a1 a1 pass}
    {c n3a VPWR}  {g clkb clkb pass} {c VGND a2}   {g - -}       {c mq mq}     {g a1 a1 fwd}
    {c n4a VPWR}  {g mqb mqb fwd}   {c n5a mq}    {g SET_B SET_B fwd} {c VGND VPWR} {g RESET_B RESET_B fwd}
    {c n6a mqb}   {g mq mq fwd}     {c n7a VPWR}  {g a2 a2 fwd}     {c mqb mqb}
} {
    {c - -}       {g - |CLK}    {c VGND VPWR} {g RESET_B RESET_B pass} {c n2b b1} {g CLK CLK pass}
    {c n1b VPWR}  {g mq mq pass}     {c b1 b1}     {g - |mq}     {c b2 b2}     {g b1 b1 pass}
    {c n3b VPWR}  {g CLK CLK pass}   {c VGND b2}   {g - -}       {c Q Q}       {g b1 b1 out}
    {c n4b VPWR}  {g Qb Qb out}     {c n5b Q}     {g SET_B SET_B out} {c VGND VPWR} {g RESET_B RESET_B keep}
    {c n6b Qb}    {g Q Q keep}       {c n7b VPWR}  {g b2 b2 keep}     {c Qb Qb}
} {
    devices {default {n {nfet_01v8 0.52 0.40} p {pfet_01v8 0.52 0.20}}}
    fault_net mq
}
