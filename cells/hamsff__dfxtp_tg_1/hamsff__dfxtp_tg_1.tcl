# hamsff__dfxtp_tg_1: TG-MSFF (Fig. 2(a) of 000_e1d820b2d999419c.txt), positive edge, drive 1.
# Four transmission gates, four latch inverters, plus two clock inverters
# (CLK -> clkb -> clki) so CLK sees one gate pair and both phases are made locally.
#   TG1 D<->m1 (CLK low)   I2 m1->m2   I3 m2->m3   TG2 m3<->m1 (CLK high)
#   TG3 m2<->s1 (CLK high) I4 s1->Q    I5 Q->s3    TG4 s3<->s1 (CLK low)
# Dense columns (layout/hamsff_dense.tcl).  Each pair of TGs that shares a node is one
# diffusion island per side with one poly per phase: the nfet of one TG and the pfet of
# the other take the same clock phase (TG1n/TG2p on clkb, TG2n/TG1p on clki), so the
# p side runs in the opposite order.  The two TG pairs sit at the same steps in both rows,
# so each clock phase is one poly across VPWR; inverters pair up on a shared supply
# contact; {s} steps leave free columns for the router.
hamsff::cell hamsff__dfxtp_tg_1 {CLK input D input Q output} {
    {c clkb clkb} {g CLK CLK} {c VGND VPWR} {s}
    {c m3 D} {g clki clki} {c m1 m1} {g clkb clkb} {c D m3} {s} {s}
    {c m2 m2} {g m1 m1} {c VGND VPWR} {g m2 m2} {c m3 m3}
} {
    {c clki clki} {g clkb clkb} {c VGND VPWR} {s}
    {c m2 s3} {g clki clki} {c s1 s1} {g clkb clkb} {c s3 m2} {s} {s}
    {c s3 s3} {g Q Q} {c VGND VPWR} {g s1 s1} {c Q Q}
} {style dense fault_net m2}
