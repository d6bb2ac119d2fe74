# tclsh: the project's SITE, written from the technology file.  usage: tclsh write_site_lef.tcl OUT
source [file join [file dirname [info script]] .. tech hamsff_tech.tcl]
set f [open [lindex $argv 0] w]
puts $f "# hamsff double-height site: two sky130_fd_sc_hd rows (generated from tech/hamsff_tech.tcl)"
puts $f "VERSION 5.7 ;"
puts $f "SITE $hamsff::site_name"
puts $f "  CLASS CORE ;"
puts $f "  SYMMETRY $hamsff::symmetry ;"
puts $f [format "  SIZE %.3f BY %.3f ;" $hamsff::site_width $hamsff::cell_height]
puts $f "END $hamsff::site_name"
puts $f "END LIBRARY"
close $f
