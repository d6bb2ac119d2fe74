# hamsff__dfxtp_nand_1: NAND-MSFF ("Low Voltage Operation of Master-Slave Flip-Flops ...", Fig. 2(c)), positive edge, drive 1.
# Eight NAND2 gates and one inverter (clkb = !CLK): two gated D latches, master
# enabled by clkb, slave by CLK; each latch's first NAND gives the data complement.
#   master: a1=NAND(D,clkb) a2=NAND(a1,clkb) mq=NAND(a1,mqb) mqb=NAND(mq,a2)
#   slave:  b1=NAND(CLK,mq) b2=NAND(b1,CLK)  Q=NAND(b1,Qb)   Qb=NAND(Q,b2)
# Every NAND2 has its output contact on both diffusions in one column, so each
# output reaches any met1 track; CLK shares the inverter's gate column with b1,
# and mq crosses the VPWR rail on li1 into b1's gate.
hamsff::cell hamsff__dfxtp_nand_1 {CLK input D input Q output} {
    {c clkb clkb} {g CLK CLK clk}   {c VGND VPWR} {g - |mq}
    {c a1 a1}     {g D D pass}       {c n1 VPWR}   {g clkb clkb pass} {c VGND a1}   {g - -}
    {c a2 a2}     {g a1 a1 pass}     {c n2 VPWR}   {g clkb clkb pass} {c VGND a2}   {g - -}
    {c mq mq}     {g a1 a1 fwd}     {c n3 VPWR}   {g mqb mqb fwd}   {c VGND mq}   {g - -}
    {c mqb mqb}   {g mq mq fwd}     {c n4 VPWR}   {g a2 a2 fwd}     {c VGND mqb}
} {
    {c b1 b1}     {g CLK CLK pass}   {c n5 VPWR}   {g mq mq pass}
    {c VGND b1}   {g - -}       {c b2 b2}     {g b1 b1 pass}     {c n6 VPWR}   {g CLK CLK pass}
    {c VGND b2}   {g - -}       {c Q Q}       {g b1 b1 out}     {c n7 VPWR}   {g Qb Qb out}
    {c VGND Q}    {g - -}       {c Qb Qb}     {g Q Q keep}       {c n8 VPWR}   {g b2 b2 keep}
    {c VGND Qb}   {g - -}       {c - -}       {g - -}       {c - -}
} {
    devices {default {n {nfet_01v8 0.52 0.40} p {pfet_01v8 0.52 0.20}}}
    fault_net a1
}
