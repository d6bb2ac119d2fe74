# The DRC limit cases of tests/check_layout_limits.tcl (drawn by scripts/plant_drc_limits.tcl).
# Each case is one rule of tech/hamsff_tech.tcl (`rule`, by key), drawn one manufacturing
# grid step past the rule (side "past": must fail on that rule) and exactly at it (side
# "at": must pass), in one cell of a copy of the cell's abutment array.
#   layer kind      the layer the rule is about and what kind of rule it is
#   key             the rule's key in hamsff::rule (value and DRM name come from there)
#   shape           the structure that draws it (a procedure structure::SHAPE of the script)
#   magic klayout   the rule name each engine gives it ("-": the engine has no such check)
set drc_limit_cases {
    {layer diff  kind width     key diff_width         shape bar_ndiff       magic diff/tap.1  klayout difftap.1_a}
    {layer diff  kind spacing   key diff_space         shape gap_ndiff       magic diff/tap.3  klayout difftap.3}
    {layer diff  kind enclosure key diff_enc_licon_all shape diff_licon      magic licon.5a    klayout -}
    {layer diff  kind extension key diff_ext_poly      shape gate_sd         magic poly.7      klayout -}
    {layer poly  kind width     key poly_width         shape bar_poly        magic poly.1a     klayout poly.1a}
    {layer poly  kind spacing   key poly_space         shape gap_poly        magic poly.2      klayout poly.2}
    {layer poly  kind extension key poly_ext_diff      shape gate_cap        magic poly.8      klayout -}
    {layer poly  kind enclosure key poly_enc_pc_x      shape poly_licon      magic licon.8     klayout -}
    {layer licon kind width     key contact            shape licon_size      magic licon.1     klayout licon.3}
    {layer licon kind spacing   key licon_space        shape gap_licon       magic licon.2     klayout licon.2}
    {layer licon kind spacing   key licon_poly_space   shape licon_gate      magic licon.11    klayout -}
    {layer licon kind spacing   key pc_diff_space      shape licon_diff      magic licon.14    klayout -}
    {layer li1   kind width     key li_width           shape bar_li          magic li.1        klayout li.1}
    {layer li1   kind spacing   key li_space           shape gap_li          magic li.3        klayout li.3}
    {layer li1   kind area      key li_area            shape area_li         magic li.6        klayout li.6}
    {layer li1   kind enclosure key li_enc_licon       shape li_licon        magic li.5        klayout li.5}
    {layer mcon  kind width     key mcon               shape mcon_size       magic mcon.1      klayout ct.1_a}
    {layer mcon  kind spacing   key mcon_space         shape gap_mcon        magic mcon.2      klayout ct.2}
    {layer met1  kind width     key m1_width           shape bar_m1          magic met1.1      klayout m1.1}
    {layer met1  kind spacing   key m1_space           shape gap_m1          magic met1.2      klayout m1.2}
    {layer met1  kind area      key m1_area            shape area_m1         magic met1.6      klayout m1.6}
    {layer met1  kind enclosure key m1_enc_mcon_all    shape m1_mcon         magic met1.4      klayout 791_m1.4}
    {layer nwell kind width     key nwell_width        shape nwell_tab       magic nwell.1     klayout nwell.1}
    {layer nwell kind spacing   key nwell_space        shape nwell_notch     magic nwell.2a    klayout nwell.2a}
    {layer nwell kind enclosure key nwell_enc_pdiff    shape nwell_pdiff     magic diff/tap.8  klayout -}
}
