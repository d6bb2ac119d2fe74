# hamsff__dfxtp_tg_1: TG-MSFF ("Low Voltage Operation of Master-Slave Flip-Flops ...", Fig. 2(a)), positive edge, drive 1.
# Four transmission gates, four latch inverters, plus two clock inverters
# (CLK -> clkb -> clki) so CLK sees one gate pair and both phases are made locally.
#   TG1 D<->m1 (CLK low)   I2 m1->m2   I3 m2->m3   TG2 m3<->m1 (CLK high)
#   TG3 m2<->s1 (CLK high) I4 s1->Q    I5 Q->s3    TG4 s3<->s1 (CLK low)
# A transmission gate's nfet and pfet sit one gate column apart, so each pair of
# TGs shares its middle node (m1, s1) in both diffusions.
hamsff::cell hamsff__dfxtp_tg_1 {CLK input D input Q output} {
    {c clkb clkb} {g CLK CLK clk}   {c VGND VPWR} {g clkb clkb clk} {c clki clki} {g - -}
    {c D -}       {g clkb - pass}    {c m1 D}      {g clki clki pass} {c m3 m1}     {g - clkb pass}
    {c - m3}      {g - -}       {c VGND VPWR} {g m1 m1 fwd}     {c m2 m2}
} {
    {c Q Q}       {g s1 s1 out}     {c VGND VPWR} {g Q Q keep}       {c s3 s3}     {g - clki pass}
    {c s3 s1}     {g clkb clkb pass} {c s1 m2}     {g clki - pass}    {c m2 -}      {g - -}
    {c m3 m3}     {g m2 m2 keep}     {c VGND VPWR} {g - -}       {c - m2}
} {fault_net m2}
