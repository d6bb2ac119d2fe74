# hamsff__dfxtp_c2mos_1: C2MOS-MSFF ("Low Voltage Operation of Master-Slave Flip-Flops ...", Fig. 2(b)), positive edge, drive 1.
# Four clocked inverters, two inverters, plus the two clock inverters (CLK -> clkb -> clki).
#   CI1 D->m1 (CLK low)   I2 m1->m2   CI2 m2->m1 (CLK high)
#   CI3 m2->s1 (CLK high) I4 s1->Q    CI4 Q->s1 (CLK low)
# Each pair of clocked inverters shares its output; their clock gates line up
# with the other row's, so clki and clkb cross the VPWR rail on their own poly/li1.
hamsff::cell hamsff__dfxtp_c2mos_1 {CLK input D input Q output} {
    {c - -}       {g - -}       {c - -}       {g - -}       {c m2 m2}     {g m1 m1 fwd}
    {c VGND VPWR} {g D D pass}       {c - -}       {g clkb = pass}    {c m1 |m2}    {g - clki pass}
    {c - m1}      {g - clkb keep}    {c m1 -}      {g clki = keep}    {c - -}       {g m2 m2 keep}
    {c VGND VPWR} {g - -}       {c - -}
} {
    {c clkb clkb} {g CLK CLK clk}   {c VGND VPWR} {g clkb clkb clk} {c clki clki} {g - -}
    {c Q Q}       {g s1 s1 out}     {c VGND VPWR} {g m2 m2 pass}     {c - |m2}     {g clki = pass}
    {c s1 -}      {g - clkb pass}    {c - s1}      {g - clki keep}    {c s1 -}      {g clkb = keep}
    {c - -}       {g Q Q keep}       {c VGND VPWR}
} {fault_net m1}
