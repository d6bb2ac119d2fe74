# Inverter study: the inverter the cells use (nfet_01v8 W=0.52 L=0.15, pfet_01v8
# W=0.84 L=0.15, bodies on the rails), one ngspice session per corner:
#  - Verr = VDD - Vout at Vin = 0 and the largest small-signal gain |dVout/dVin| from DC
#    transfer curves, VDD 0.1 .. 1.0 V;
#  - Id-Vgs sweeps of the same nfet and pfet at |Vds| = 0.05, 0.1, 0.3 V, fitted in
#    subthreshold to Eq. (1) of "Low Voltage Operation of Master-Slave
#    Flip-Flops ..." (I0, VTH, eta), and Eq. (5) evaluated
#    with the fitted values beside the simulated Verr.
# usage (sourced): bench::inverter_study corner dir -> dict
source [file join [file dirname [info script]] common.tcl]

namespace eval bench {
    variable inv_n {w=0.52 l=0.15}
    variable inv_p {w=0.84 l=0.15}
    variable inv_supplies {1.0 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15 0.1}
    variable iv_vds {0.05 0.1 0.3}
    variable fit_vds 0.3
    # subthreshold fit window of |Vgs| (V)
    variable fit_vgs {0.0 0.25}
    # constant-current threshold: Id = icc x W/L
    variable icc 1e-7
    # DC only, cheap: tolerances tight enough to resolve Verr far below 1 uV; bounded by count
    # (401 steps per transfer curve, 361 per Id-Vgs sweep, ngspice's DC iteration limit per step)
    variable inv_options ".options reltol=1e-7 abstol=1e-18 vntol=1e-13 gmin=1e-15"
}

proc bench::inverter_study {corner section temp dir} {
    deckdir $dir
    set d "* inverter study, corner $corner\n.param vdd=1.0\n"
    append d ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n.temp $temp\n$bench::inv_options\n"
    append d "VDD vdd 0 {vdd}\nVIN in 0 0\n"
    append d "XN out in 0 0 sky130_fd_pr__nfet_01v8 $bench::inv_n\nXP out in vdd vdd sky130_fd_pr__pfet_01v8 $bench::inv_p\n"
    append d "VGN gn 0 0\nVDN dn 0 0.3\nXN2 dn gn 0 0 sky130_fd_pr__nfet_01v8 $bench::inv_n\n"
    append d "VGP gp 0 0\nVDP dp 0 -0.3\nXP2 dp gp 0 0 sky130_fd_pr__pfet_01v8 $bench::inv_p\n"
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    set k 0
    foreach v $bench::inv_supplies {
        append d "alterparam vdd=$v\nreset\ndc VIN 0 $v [expr {$v / 400.0}]\nwrdata vtc_$k.txt v(out)\n"
        # VDD - Vout formed inside ngspice, so that printing precision does not limit it
        append d "let verr = v(vdd) - v(out)\nwrdata verr_$k.txt verr\ndestroy all\n"
        incr k
    }
    set k 0
    foreach vds $bench::iv_vds {
        append d "alter VDN $vds\nalter VDP -$vds\n"
        append d "dc VGN 0 1.8 0.005\nwrdata ivn_$k.txt i(VDN)\ndestroy all\n"
        append d "dc VGP 0 -1.8 -0.005\nwrdata ivp_$k.txt i(VDP)\ndestroy all\n"
        incr k
    }
    append d ".endc\n.end\n"
    writefile [file join $dir inv.sp] $d
    lassign [ngspice $dir inv.sp] log secs

    set VT [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set res [dict create secs $secs VT $VT]
    # transfer curves
    set k 0
    foreach v $bench::inv_supplies {
        set w [read_wrdata [file join $dir vtc_$k.txt]]
        set x [lindex [dict values $w] 0]; set y [dict get $w v(out)]
        set g 0.0
        for {set i 1} {$i < [llength $x]} {incr i} {
            set dx [expr {[lindex $x $i] - [lindex $x $i-1]}]
            if {$dx > 0} { set g [expr {max($g, abs(([lindex $y $i] - [lindex $y $i-1]) / $dx))}] }
        }
        dict set res vtc $v [list $x $y]
        set we [read_wrdata [file join $dir verr_$k.txt]]
        dict set res verr $v [lindex [dict get $we verr] 0]
        # the mirror case of the paper's remark: output error near ground at Vin = VDD
        dict set res verr_low $v [lindex $y end]
        dict set res gain $v $g
        incr k
    }
    # I-V and fit
    set k 0
    foreach vds $bench::iv_vds {
        foreach dev {n p} {
            set w [read_wrdata [file join $dir iv${dev}_$k.txt]]
            set x [lmap a [lindex [dict values $w] 0] {expr {abs($a)}}]
            set y [lmap a [lindex [dict values $w] 1] {expr {abs($a)}}]
            dict set res iv $dev $vds [list $x $y]
        }
        incr k
    }
    foreach dev {n p} wl [list [expr {0.52 / 0.15}] [expr {0.84 / 0.15}]] {
        lassign [dict get $res iv $dev $bench::fit_vds] x y
        # least squares of ln(Id / (1 - exp(-Vds/VT))) = a + b Vgs over the window
        set f [expr {1.0 - exp(-$bench::fit_vds / $VT)}]
        set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
        lassign $bench::fit_vgs g0 g1
        foreach xi $x yi $y {
            if {$xi < $g0 - 1e-9 || $xi > $g1 + 1e-9 || $yi <= 0} continue
            set ly [expr {log($yi / $f)}]
            incr n; set sx [expr {$sx + $xi}]; set sy [expr {$sy + $ly}]
            set sxx [expr {$sxx + $xi * $xi}]; set sxy [expr {$sxy + $xi * $ly}]
        }
        set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
        set a [expr {($sy - $b * $sx) / $n}]
        set eta [expr {1.0 / ($b * $VT)}]
        # VTH: constant-current criterion on the simulated curve (Id = icc W/L)
        set ic [expr {$bench::icc * $wl}]
        set vth ""
        for {set i 1} {$i < [llength $x]} {incr i} {
            set y0 [lindex $y $i-1]; set y1 [lindex $y $i]
            if {$y0 < $ic && $y1 >= $ic} {
                set vth [expr {[lindex $x $i-1] + ([lindex $x $i] - [lindex $x $i-1]) * log($ic / $y0) / log($y1 / $y0)}]
                break
            }
        }
        if {$vth eq ""} { error "inverter study $corner: ${dev}fet never reaches the constant-current threshold" }
        set i0 [expr {exp($a + $b * $vth)}]
        # rms error of the fit in decades
        set se 0.0
        foreach xi $x yi $y {
            if {$xi < $g0 - 1e-9 || $xi > $g1 + 1e-9 || $yi <= 0} continue
            set se [expr {$se + pow(log10($yi / $f) - ($a + $b * $xi) / log(10), 2)}]
        }
        dict set res fit $dev [dict create eta $eta vth $vth i0 $i0 rms_dec [expr {sqrt($se / $n)}] npts $n]
        # Eq. (1) Vds dependence check at Vgs = 0.1 V: Id(0.05)/Id(0.3) simulated vs Eq. (1)
        set r_sim [expr {[at {*}[dict get $res iv $dev 0.05] 0.1] / [at {*}[dict get $res iv $dev 0.3] 0.1]}]
        set r_eq [expr {(1 - exp(-0.05 / $VT)) / (1 - exp(-0.3 / $VT))}]
        dict set res fit $dev vds_ratio_sim $r_sim
        dict set res fit $dev vds_ratio_eq1 $r_eq
    }
    # Eq. (5): common eta (mean of the two fits, as the paper uses one eta) and own etas
    set fn [dict get $res fit n]; set fp [dict get $res fit p]
    set etam [expr {([dict get $fn eta] + [dict get $fp eta]) / 2.0}]
    dict set res eta_common $etam
    foreach v $bench::inv_supplies {
        set x [expr {[dict get $fn i0] / [dict get $fp i0] * exp((([dict get $fp vth] - [dict get $fn vth]) - $v) / ($etam * $VT))}]
        dict set res eq5 $v [expr {$x < 1 ? -$VT * log(1 - $x) : ""}]
        set x2 [expr {[dict get $fn i0] * exp(-[dict get $fn vth] / ([dict get $fn eta] * $VT)) / ([dict get $fp i0] * exp(($v - [dict get $fp vth]) / ([dict get $fp eta] * $VT)))}]
        dict set res eq5own $v [expr {$x2 < 1 ? -$VT * log(1 - $x2) : ""}]
        # mirror of Eq. (5) (n and p exchanged): Vout at Vin = VDD
        set x3 [expr {[dict get $fp i0] / [dict get $fn i0] * exp((([dict get $fn vth] - [dict get $fp vth]) - $v) / ($etam * $VT))}]
        dict set res eq5low $v [expr {$x3 < 1 ? -$VT * log(1 - $x3) : ""}]
        set x4 [expr {[dict get $fp i0] * exp(-[dict get $fp vth] / ([dict get $fp eta] * $VT)) / ([dict get $fn i0] * exp(($v - [dict get $fn vth]) / ([dict get $fn eta] * $VT)))}]
        dict set res eq5lowown $v [expr {$x4 < 1 ? -$VT * log(1 - $x4) : ""}]
    }
    return $res
}

if {[info exists argv0] && [file tail $argv0] eq "inverter.tcl"} {
    lassign $argv corner section temp
    set r [bench::inverter_study $corner $section $temp [file join $::top build bench inv_$corner]]
    puts "session [dict get $r secs]"
    dict for {dev f} [dict get $r fit] { puts "$dev $f" }
    foreach v $bench::inv_supplies { puts "$v verr=[dict get $r verr $v] gain=[dict get $r gain $v] eq5=[dict get $r eq5 $v] eq5own=[dict get $r eq5own $v] low=[dict get $r verr_low $v] eq5low=[dict get $r eq5low $v] eq5lowown=[dict get $r eq5lowown $v]" }
}
