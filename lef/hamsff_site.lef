# hamsff double-height site: two sky130_fd_sc_hd rows (generated from tech/hamsff_tech.tcl)
VERSION 5.7 ;
SITE hamsff_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END hamsff_dh
END LIBRARY
