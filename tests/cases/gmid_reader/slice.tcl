lassign $argv device corner width output
if {[llength $argv] != 4 || $device ni {sg13_lv_nmos sg13_lv_pmos}} {
    puts stderr "usage: tclsh slice.tcl sg13_lv_nmos|sg13_lv_pmos CORNER WIDTH OUTPUT"
    exit 1
}

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set kit [file join $pdk_root ihp-sg13g2 libs.tech ngspice]

set lengths {0.5 1}
set sources {0 0.2}
set drains {0.2 0.3}
set gates {}
for {set k 30} {$k <= 80} {incr k} {
    lappend gates [format %.2f [expr {$k / 100.0}]]
}
set columns {id_w gm_id gm_gds ft cgg_w cdd_w vdsat sid_1m sid_100m}
set quantities {gm gds cgg cdd vdss sid sfl}

# PMOS runs with every source negative, so magnitudes stay as in the table
set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
set instance n.xm.n$device

set scratch [exec mktemp -d -t gmid_slice.XXXXXX]

# SWEEPS

set rows {}
foreach l $lengths {
    set run [file join $scratch l$l]
    file mkdir $run
    file copy [file join $kit .spiceinit] $run

    set saved [list i(Vd)]
    foreach quantity $quantities {
        lappend saved @$instance\[$quantity\]
    }
    set deck [list \
        "* slice of $device at l $l" \
        ".lib [file join $kit models cornerMOSlv.lib] mos_$corner" \
        ".temp 27" \
        "Vs s 0 0" \
        "Vd d s 0" \
        "Vg g s 0" \
        "XM d g s 0 $device w=${width}u l=${l}u ng=1 m=1" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "option numdgt=9" \
        "save $saved"]
    set start [expr {$sign * [lindex $gates 0]}]
    set stop [expr {$sign * [lindex $gates end]}]
    set step [expr {$sign * 0.01}]
    set index 0
    foreach vsb $sources {
        foreach vds $drains {
            lappend deck \
                "alter Vs dc = [expr {$sign * $vsb}]" \
                "alter Vd dc = [expr {$sign * $vds}]" \
                "dc Vg $start $stop $step" \
                "wrdata sweep$index.txt $saved"
            incr index
        }
    }
    lappend deck ".endc" ".end"
    set f [open [file join $run deck.sp] w]
    puts $f [join $deck "\n"]
    close $f

    exec env -C $run PDK=ihp-sg13g2 PDK_ROOT=$pdk_root ngspice -b deck.sp > [file join $run run.log] 2>@1

    # One row a vgs point, scale first, then i(Vd) and the quantities
    set index 0
    foreach vsb $sources {
        foreach vds $drains {
            set f [open [file join $run sweep$index.txt] r]
            set lines [split [string trim [read $f]] "\n"]
            close $f
            if {[llength $lines] != [llength $gates]} {
                error "sweep $index of l $l has [llength $lines] points, not [llength $gates]"
            }
            foreach line $lines vgs $gates {
                set values [lassign $line scale current]
                if {abs(abs($scale) - $vgs) > 1e-6} {
                    error "sweep $index of l $l is at $scale, expected $vgs"
                }
                lassign [lmap value $values {expr {abs($value)}}] gm gds cgg cdd vdss sid sfl
                set id [expr {abs($current)}]
                set pi 3.141592653589793
                set row [list $l $vsb $vds $vgs]
                foreach value [list \
                        [expr {$id / $width}] \
                        [expr {$gm / $id}] \
                        [expr {$gm / $gds}] \
                        [expr {$gm / (2 * $pi * $cgg)}] \
                        [expr {$cgg / $width}] \
                        [expr {$cdd / $width}] \
                        $vdss \
                        [expr {($sid + $sfl / 1e6) / $width}] \
                        [expr {($sid + $sfl / 1e8) / $width}]] {
                    lappend row [format %.6e $value]
                }
                lappend rows [join $row " "]
            }
            incr index
        }
    }
}
file delete -force $scratch

# TABLE

set f [open $output w]
puts $f "gmid table"
puts $f "generator tests/cases/gmid_reader/slice.tcl"
puts $f "device $device"
puts $f "corner $corner"
puts $f "temp 27"
puts $f "w $width"
puts $f "l $lengths"
puts $f "vsb $sources"
puts $f "vds $drains"
puts $f "vgs $gates"
puts $f "columns $columns"
puts $f "data"
puts $f [join $rows "\n"]
puts $f "end"
close $f
