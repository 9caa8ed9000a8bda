package require Tcl 8.6

namespace eval ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.2
    variable swing 0.2
    variable finger 5.0
    variable kt [expr {1.380649e-23 * 300.15}]
    variable pi [expr {acos(-1)}]
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos

    # Sign-off corners: MOS corner, rppd and cap_cmim factors
    variable corners {
        tt            {mos tt res 1.0 cap 1.0}
        ss_slowrc     {mos ss res 1.1 cap 1.1}
        ff_fastrc     {mos ff res 0.9 cap 0.9}
        ss_fastrc     {mos ss res 0.9 cap 0.9}
        ff_slowrc     {mos ff res 1.1 cap 1.1}
        sf_highr_lowc {mos sf res 1.1 cap 0.9}
        fs_lowr_highc {mos fs res 0.9 cap 1.1}
    }

    # Binding rows of the op-amp in their sign-off units, and the gain goal
    variable rows {
        dc_gain        {sense min limit 60 goal 66}
        unity_gain     {sense min limit 200}
        phase_margin   {sense min limit 50}
        input_noise    {sense max limit 8}
        offset         {sense max limit 6}
        supply_current {sense max limit 3}
    }

    # Integrator around the op-amp, and the wiring we allow for
    variable stage {
        r_in 2000 c_int 1.25e-12 load 0.5e-12 switch {130 250}
        wiring_out 50e-15 wiring_x 20e-15 wiring_in 30e-15 wiring_gate 20e-15
        avt_n 3.9 avt_p 2.2
    }

    # cap_cmim unit of the C_INT array, 1.5 fF/um2 and 40 aF/um of edge
    variable cap_unit {w 10.15 l 10.15 area 1.5e-15 edge 40e-18}
    variable rppd_sheet 260.0
}

# DESIGN CHOICES
#
# Currents in A, lengths in um. Every NMOS current source is a count of the
# reference's unit (5 um by unit_l), so a current is units x ibias / ref.
# Devices with a gm_id are sized from the typical table, the rest follow by
# ratio.
namespace eval ota {
    variable design {
        vocm 0.65
        ibias 20e-6
        unit_l 1
        ref_units 2
        tail_units 44
        branch_units 2
        cascode_drop 0.19
        m4_current 560e-6
        m4_replica_units 2
        m5_share 0.8
        ugf_target 370e6
        ff_corner 2e6
        ff_attenuation 0.9
        sense_ratio 15
        sense_cap 200e-15
        first_cmfb_cap 7.2e-12
        M1  {l 0.5 gm_id 12 multiple 4}
        M2  {l 0.5 gm_id 15 multiple 2}
        M3  {l 3   gm_id 6 multiple 1}
        M4  {l 0.3 gm_id 12}
        M5  {l 0.3 gm_id 8}
        MB2 {units 1}
        MBP {l 1 units 8}
        MC  {l 0.5 gm_id 12 tail_units 4}
        MO  {l 1   gm_id 12 tail_units 4}
        MOP {l 1 units 1}
    }
}

# SMALL HELPERS

proc ota::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ota::fail {code message} {
    return -code error -level 2 -errorcode [list OTA $code] $message
}

proc ota::parallel {args} {
    set sum 0.0
    foreach r $args {
        if {![string is double -strict $r] || $r <= 0} {
            fail BAD_VALUE "parallel: resistance $r is not positive"
        }
        set sum [expr {$sum + 1.0 / $r}]
    }
    expr {1.0 / $sum}
}

proc ota::db {gain} {
    if {![string is double -strict $gain] || $gain <= 0} {
        fail BAD_VALUE "gain $gain is not positive"
    }
    expr {20.0 * log10($gain)}
}

proc ota::vstar {gm_id} {
    if {$gm_id <= 0} {
        fail BAD_VALUE "gm/ID $gm_id is not positive"
    }
    expr {2.0 / $gm_id}
}

# Worst corner of a dict corner -> value, the lowest for min, the highest for max
proc ota::worst {values sense} {
    if {$sense ni {min max}} {
        fail BAD_SENSE "unknown sense $sense"
    }
    if {[dict size $values] == 0} {
        fail NO_VALUES "no values to pick a worst from"
    }
    set worst_name ""
    dict for {name value} $values {
        if {![number $value]} {
            fail BAD_VALUE "$name: $value is not a number"
        }
        if {$worst_name eq ""
            || ($sense eq "min" && $value < $worst_value)
            || ($sense eq "max" && $value > $worst_value)} {
            set worst_name $name
            set worst_value $value
        }
    }
    list $worst_name $worst_value
}

# Verdict of a figure against a row's limit
proc ota::meets {value sense limit} {
    switch -- $sense {
        min {expr {$value >= $limit}}
        max {expr {$value <= $limit}}
        default {fail BAD_SENSE "unknown sense $sense"}
    }
}

# HEADROOM

# Margin of Vds over V* and its status: fail below zero, low below the aim
proc ota::headroom {vds vstar {aim 0.05}} {
    set margin [expr {$vds - $vstar}]
    if {$margin < 0} {
        set status fail
    } elseif {$margin < $aim} {
        set status low
    } else {
        set status ok
    }
    list $margin $status
}

# GAIN

# Resistance into the drain of a cascode standing on a bottom device
proc ota::cascode_rout {gm gmb gds_cascode gds_bottom} {
    expr {1.0 / $gds_cascode + 1.0 / $gds_bottom
          + ($gm + $gmb) / ($gds_cascode * $gds_bottom)}
}

# Half-circuit DC gain of the Miller path and a DC feed-forward term
proc ota::dc_gain {gm1 r1 gm4 r2 {gmf 0.0}} {
    expr {$gm1 * $r1 * $gm4 * $r2 + $gmf * $r2}
}

# COMPLEX ARITHMETIC

proc ota::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ota::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ota::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ota::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        fail SINGULAR "division by zero in the small-signal model"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc ota::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ota::cphase {a} {
    variable pi
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $pi}
}

# Admittance g + jwc
proc ota::y {g c w} {
    list [expr {double($g)}] [expr {$w * $c}]
}

proc ota::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    set t1 [cmul $a [csub [cmul $e $i] [cmul $f $h]]]
    set t2 [cmul $b [csub [cmul $d $i] [cmul $f $g]]]
    set t3 [cmul $c [csub [cmul $d $h] [cmul $e $g]]]
    cadd [csub $t1 $t2] $t3
}

# Cramer's rule on a 3 x 3 complex system
proc ota::solve3 {m rhs} {
    set d [det3 $m]
    set result {}
    foreach column {0 1 2} {
        set changed {}
        foreach row $m value $rhs {
            lappend changed [lreplace $row $column $column $value]
        }
        lappend result [cdiv [det3 $changed] $d]
    }
    return $result
}

# SMALL-SIGNAL MODEL
#
# Half circuit with nodes v1 (first-stage output), vo (output) and vi
# (input). The dict holds gm1 gm4 g1 g2 c1 c2 cc cin and either a real gmf
# or gm5 cf rf cg5 for a feed-forward through AC coupling. An optional wc
# (rad/s) puts the cascode pole into gm1. The half circuit inverts from vi
# to the vo of the other side, so both transconductances enter with the
# sign of negative feedback.

# gm1 and gmf at angular frequency w, complex
proc ota::transconductances {p w} {
    set gm1 [list [dict get $p gm1] 0.0]
    if {[dict exists $p wc]} {
        set gm1 [cdiv $gm1 [list 1.0 [expr {$w / [dict get $p wc]}]]]
    }
    if {[dict exists $p gmf]} {
        set gmf [list [dict get $p gmf] 0.0]
        set yin {0.0 0.0}
    } else {
        foreach key {gm5 rf cf cg5} {
            set $key [dict get $p $key]
        }
        set gf [expr {1.0 / $rf}]
        set coupling [cdiv [list 0.0 [expr {$w * $cf}]] [list $gf [expr {$w * ($cf + $cg5)}]]]
        set gmf [cmul [list $gm5 0.0] $coupling]
        set yin [cmul [list 0.0 [expr {$w * $cf}]] [cdiv [list $gf [expr {$w * $cg5}]] [list $gf [expr {$w * ($cf + $cg5)}]]]]
    }
    list $gm1 $gmf $yin
}

proc ota::stage_matrix {p w} {
    dict with p {}
    set n11 [y $g1 [expr {$c1 + $cc}] $w]
    set n12 [list 0.0 [expr {-$w * $cc}]]
    set n21 [list $gm4 [expr {-$w * $cc}]]
    set n22 [y $g2 [expr {$c2 + $cc}] $w]
    list $n11 $n12 $n21 $n22
}

# Open-loop gain vo/vi at frequency f, positive real at DC
proc ota::open_loop {p f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    lassign [transconductances $p $w] gm1 gmf
    lassign [stage_matrix $p $w] n11 n12 n21 n22
    set d [csub [cmul $n11 $n22] [cmul $n12 $n21]]
    cdiv [cadd [cmul $gm1 $n21] [cmul $gmf $n11]] $d
}

# Output voltage for a unit current into v1 and into vo, vi at ground
proc ota::noise_transfer {p f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    lassign [stage_matrix $p $w] n11 n12 n21 n22
    set d [csub [cmul $n11 $n22] [cmul $n12 $n21]]
    list [cdiv $n21 $d] [cdiv $n11 $d]
}

# Return ratio of the integrator loop. The op-amp's transconductances are
# driven by a unit test voltage and the returned vi is read. C_INT alone in
# the integrate configuration, C_INT with the reset switch across it in the
# reset configuration. R_IN and cin go from vi to ground in both.
proc ota::loop_gain {p config f r_switch} {
    variable stage
    variable pi
    set w [expr {2 * $pi * $f}]
    set r_in [dict get $stage r_in]
    set c_int [dict get $stage c_int]
    switch -- $config {
        integrate {set yf [y 0.0 $c_int $w]}
        reset {set yf [y [expr {1.0 / $r_switch}] $c_int $w]}
        default {fail BAD_CONFIG "unknown loop configuration $config"}
    }
    lassign [transconductances $p $w] gm1 gmf yin
    lassign [stage_matrix $p $w] n11 n12 n21 n22
    set zero {0.0 0.0}
    set minus_yf [csub $zero $yf]
    set input [cadd [cadd $yf [y [expr {1.0 / $r_in}] [dict get $p cin] $w]] $yin]
    set m [list \
        [list $n11 $n12 $zero] \
        [list $n21 [cadd $n22 $yf] $minus_yf] \
        [list $zero $minus_yf $input]]
    set rhs [list $gm1 [csub $zero $gmf] $zero]
    lassign [solve3 $m $rhs] v1 vo vi
    csub $zero $vi
}

# Frequencies from 1 MHz to 10 GHz, 100 a decade
proc ota::sweep {} {
    set result {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend result [expr {1e6 * pow(10, $k / 100.0)}]
    }
    return $result
}

# Highest-frequency downward 0 dB crossing above 10 MHz and the phase there,
# unwrapped from the first frequency
proc ota::crossing {response} {
    set previous ""
    set found ""
    set offset 0.0
    foreach {f value} $response {
        set magnitude [cabs $value]
        set phase [expr {[cphase $value] + $offset}]
        if {$previous ne ""} {
            lassign $previous pf pm pp
            while {$phase - $pp > 180} {
                set phase [expr {$phase - 360}]
                set offset [expr {$offset - 360}]
            }
            while {$phase - $pp < -180} {
                set phase [expr {$phase + 360}]
                set offset [expr {$offset + 360}]
            }
            if {$pm >= 1.0 && $magnitude < 1.0 && $f >= 1e7} {
                set t [expr {log10($pm) / (log10($pm) - log10($magnitude))}]
                set fc [expr {pow(10, log10($pf) + $t * (log10($f) - log10($pf)))}]
                set found [list $fc [expr {$pp + $t * ($phase - $pp)}]]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    if {$found eq ""} {
        fail NO_CROSSING "no downward 0 dB crossing between 10 MHz and 10 GHz"
    }
    return $found
}

# Unity-gain frequency of the open loop in Hz
proc ota::unity_gain {p} {
    set response {}
    foreach f [sweep] {
        lappend response $f [open_loop $p $f]
    }
    lindex [crossing $response] 0
}

# Phase margin in deg of the integrator loop and its crossing in Hz
proc ota::phase_margin {p config r_switch} {
    set response {}
    foreach f [sweep] {
        lappend response $f [loop_gain $p $config $f $r_switch]
    }
    lassign [crossing $response] fc phase
    list [expr {180.0 + $phase}] $fc
}

# Miller zero in Hz of a real gmf, negative in the left half-plane
proc ota::zero {gm1 gm4 gmf g1 c1 cc} {
    variable pi
    set slope [expr {$gmf * ($c1 + $cc) - $gm1 * $cc}]
    if {$slope == 0} {
        return Inf
    }
    expr {-($gm1 * $gm4 + $gmf * $g1) / $slope / (2 * $pi)}
}

# Output pole gm4 / C_out in Hz
proc ota::output_pole {gm4 c2} {
    variable pi
    expr {$gm4 / (2 * $pi * $c2)}
}

# NOISE, OFFSET AND FAULTS

# Differential input noise density in V/rtHz from the noise current
# densities at v1 and at vo of one side
proc ota::input_noise {p f s1 s2} {
    lassign [noise_transfer $p $f] h1 h2
    set a [cabs [open_loop $p $f]]
    set out [expr {[cabs $h1] ** 2 * $s1 + [cabs $h2] ** 2 * $s2}]
    expr {sqrt(2.0 * $out) / $a}
}

# 3-sigma differential input offset in mV. Each entry: A_VT in mV um, W and
# L in um, gain from the device's gate to the input. A_VT is per device, so
# both sides count.
proc ota::offset {entries} {
    set sum 0.0
    foreach entry $entries {
        lassign $entry avt w l gain
        set sigma [expr {$avt / sqrt($w * $l) * $gain}]
        set sum [expr {$sum + 2.0 * $sigma * $sigma}]
    }
    expr {3.0 * sqrt($sum)}
}

# A fault is caught when it moves its figure past the row's limit
proc ota::fault_verdict {value sense limit} {
    expr {[meets $value $sense $limit] ? "miss" : "caught"}
}

# TABLE ACCESS

proc ota::width {units} {
    variable finger
    expr {$units * $finger}
}

# Clamp into a table axis, for the starting points of iterations only
proc ota::inside {value axis} {
    expr {min(max($value, [lindex $axis 0]), [lindex $axis end])}
}

proc ota::point_at {model corner l w vgs vds vsb} {
    variable finger
    set at [gmid::at $model $corner $l $vsb $vds $vgs]
    set id [expr {[dict get $at id_w] * $w}]
    set gm [expr {[dict get $at gm_id] * $id}]

    # Body transconductance from the vsb axis at fixed vgs and vds
    set axis [dict get [gmid::grid $model $corner] vsb]
    set low [inside [expr {$vsb - 0.05}] $axis]
    set high [inside [expr {$vsb + 0.05}] $axis]
    set i_low [dict get [gmid::at $model $corner $l $low $vds $vgs] id_w]
    set i_high [dict get [gmid::at $model $corner $l $high $vds $vgs] id_w]
    set gmb [expr {($i_low - $i_high) * $w / ($high - $low)}]

    dict create model $model l $l w $w units [expr {$w / $finger}] \
        id $id vgs $vgs vds $vds vsb $vsb \
        gm $gm gds [expr {$gm / [dict get $at gm_gds]}] gmb $gmb \
        gm_id [dict get $at gm_id] vstar [vstar [dict get $at gm_id]] \
        cgg [expr {[dict get $at cgg_w] * $w}] cdd [expr {[dict get $at cdd_w] * $w}] \
        cgd [expr {[dict get $at cgd_w] * $w}] \
        sid [expr {[dict get $at sid_1m] * $w}]
}

# Device of total width w carrying id at vds and vsb, magnitudes
proc ota::point {model corner l w id vds vsb} {
    set vgs [gmid::vgs $model $corner $l $vsb $vds id_w [expr {$id / $w}]]
    point_at $model $corner $l $w $vgs $vds $vsb
}

proc ota::current {model corner l w vgs vds vsb} {
    expr {[dict get [gmid::at $model $corner $l $vsb $vds $vgs] id_w] * $w}
}

# Diode-connected device carrying id, vds = vgs
proc ota::diode {model corner l w id vsb} {
    set axis [dict get [gmid::grid $model $corner] vds]
    set vgs 0.5
    for {set k 0} {$k < 50} {incr k} {
        set next [gmid::vgs $model $corner $l $vsb [inside $vgs $axis] id_w [expr {$id / $w}]]
        set step [expr {abs($next - $vgs)}]
        set vgs $next
        if {$step < 1e-7} {
            return [point_at $model $corner $l $w $vgs $vgs $vsb]
        }
    }
    fail NO_CONVERGENCE "$model $corner diode of $w um at $id A did not settle"
}

# Units for a gm/ID target at the typical corner
proc ota::units_for {model l gm_id id vds vsb {multiple 1}} {
    variable finger
    set vgs [gmid::vgs $model tt $l $vsb $vds gm_id $gm_id]
    set id_w [dict get [gmid::at $model tt $l $vsb $vds $vgs] id_w]
    set count [expr {round($id / $id_w / $finger / $multiple)}]
    expr {max(1, $count) * $multiple}
}

# SIZING

proc ota::cap_value {units factor} {
    variable cap_unit
    dict with cap_unit {}
    expr {$units * ($factor * $area * $w * $l + $edge * 2 * ($w + $l))}
}

proc ota::group {model l units id count} {
    variable finger
    dict create model $model w $finger l $l units $units id $id count $count
}

# Unit counts, resistors and capacitors from the design choices and the
# typical tables
proc ota::size {} {
    variable design
    variable nmos
    variable pmos
    variable vdd
    variable rppd_sheet
    variable pi
    variable cap_unit
    variable stage
    dict with design {}

    if {$tail_units % 4 != 0} {
        fail BAD_DESIGN "tail count $tail_units is not divisible by 4"
    }
    set unit [expr {$ibias / $ref_units}]
    set lu $unit_l
    set tail [expr {$tail_units * $unit}]
    set branch [expr {$branch_units * $unit}]
    set i1 [expr {($tail - $branch) / 2.0}]

    # FIRST STAGE AT TYPICAL NODE ESTIMATES
    set vt [expr {$vocm - 0.40}]
    set vd1 [expr {$vt + $cascode_drop}]
    set x [expr {$vdd - 0.52}]
    set m1 [units_for $nmos [dict get $M1 l] [dict get $M1 gm_id] $i1 $cascode_drop $vt [dict get $M1 multiple]]
    set m2 [units_for $nmos [dict get $M2 l] [dict get $M2 gm_id] $i1 [expr {$x - $vd1}] $vd1 [dict get $M2 multiple]]
    set m3 [units_for $pmos [dict get $M3 l] [dict get $M3 gm_id] $i1 [expr {$vdd - $x}] 0 [dict get $M3 multiple]]
    set p1 [point $nmos tt [dict get $M1 l] [width $m1] $i1 $cascode_drop $vt]
    set gm1 [dict get $p1 gm]

    # Cascode replica: one unit of M2's length, RB takes the drop
    set mb2 [dict get $MB2 units]
    set r_drop [expr {$cascode_drop / $branch}]

    # SECOND STAGE
    # M4 is a whole multiple of its replica, so the replica ratio is an integer
    set i_replica [expr {$m4_replica_units * $unit}]
    set ratio [expr {round($m4_current / $i_replica)}]
    set i4 [expr {$ratio * $i_replica}]
    set m4_units [units_for $pmos [dict get $M4 l] [dict get $M4 gm_id] $i4 [expr {$vdd - $vocm}] 0]
    set mr4 [expr {max(1, round(double($m4_units) / $ratio))}]
    set m4 [expr {$mr4 * $ratio}]

    # M5 and M5C share one gate voltage and sink M4's current. The gm/ID of
    # the two sets that gate voltage, which is the drain of the output
    # CMFB's reference side. M5 gives gmf through AC coupling.
    set m5_all [units_for $nmos [dict get $M5 l] [dict get $M5 gm_id] $i4 $vocm 0]
    set m5 [expr {max(1, round($m5_share * $m5_all))}]
    set i5 [expr {$i4 * $m5 / double($m5_all)}]
    set p5 [point $nmos tt [dict get $M5 l] [width $m5] $i5 $vocm 0]
    set cg5 [expr {[dict get $p5 cgg] + [dict get $stage wiring_gate]}]
    set cf_target [expr {$ff_attenuation / (1 - $ff_attenuation) * $cg5}]
    set cf_units [expr {max(1, round($cf_target / [cap_value 1 1.0]))}]
    set cf [cap_value $cf_units 1.0]
    set rf [expr {1.0 / (2 * $pi * $ff_corner * ($cf + $cg5))}]

    # M5C takes the rest, the CMFB drives both, M5 through RF
    set m5c [expr {max(1, $m5_all - $m5)}]
    set i5c [expr {$i4 - $i5}]

    # C_C from the unity-gain target, whole cap_cmim units
    set cc_units [expr {max(1, round($gm1 / (2 * $pi * $ugf_target) / [cap_value 1 1.0]))}]

    # FIRST-STAGE CMFB
    # Two NMOS pairs compare each first-stage output with the replica's
    # level. The reference-side drains feed the diode MCD that M3 mirrors.
    set i_c [expr {[dict get $MC tail_units] * $unit}]
    set mc [units_for $nmos [dict get $MC l] [dict get $MC gm_id] [expr {$i_c / 2}] 0.4 0.25]
    set mcd [expr {max(1, round($m3 * $i_c / $i1))}]

    # CP from each first-stage output to the M3 gates, an even count of
    # cap_cmim units so that both sides share one centroid. It splits the
    # poles of this loop, at the M3 gates and the first-stage outputs, and
    # to the differential signal it is a load on N1.
    set cp_units [expr {2 * max(1, round($first_cmfb_cap / [cap_value 2 1.0]))}]

    # OUTPUT CMFB
    # One NMOS pair compares the divider midpoint with VOCM. The sense side
    # feeds the diode MOP, its mirror MOM loads the reference side, and that
    # drain drives M5C directly and M5 through RF.
    set i_o [expr {[dict get $MO tail_units] * $unit}]
    set mo [units_for $nmos [dict get $MO l] [dict get $MO gm_id] [expr {$i_o / 2}] 0.3 0.25]
    set mop [dict get $MOP units]

    # Sense dividers from the output resistance at the typical corner
    set p4 [point $pmos tt [dict get $M4 l] [width $m4] $i4 [expr {$vdd - $vocm}] 0]
    set p5c [point $nmos tt [dict get $M5 l] [width $m5c] $i5c $vocm 0]
    set g2 [expr {[dict get $p4 gds] + [dict get $p5 gds] + [dict get $p5c gds]}]
    set r_sense [expr {$sense_ratio / $g2}]

    set sizes [dict create]
    dict set sizes M1   [group $nmos [dict get $M1 l] $m1 $i1 2]
    dict set sizes M1T  [group $nmos $lu $tail_units $tail 1]
    dict set sizes M2   [group $nmos [dict get $M2 l] $m2 $i1 2]
    dict set sizes M3   [group $pmos [dict get $M3 l] $m3 $i1 2]
    dict set sizes M4   [group $pmos [dict get $M4 l] $m4 $i4 2]
    dict set sizes M5   [group $nmos [dict get $M5 l] $m5 $i5 2]
    dict set sizes M5C  [group $nmos [dict get $M5 l] $m5c $i5c 2]
    dict set sizes MB0  [group $nmos $lu $ref_units $ibias 1]
    dict set sizes MBN  [group $nmos $lu $branch_units $branch 1]
    dict set sizes MBPD [group $pmos [dict get $MBP l] [dict get $MBP units] $branch 1]
    dict set sizes MBP  [group $pmos [dict get $MBP l] [dict get $MBP units] $branch 1]
    dict set sizes MB2  [group $nmos [dict get $M2 l] $mb2 $branch 1]
    dict set sizes MR4N [group $nmos $lu $m4_replica_units $i_replica 1]
    dict set sizes MR4  [group $pmos [dict get $M4 l] $mr4 $i_replica 1]
    dict set sizes MC   [group $nmos [dict get $MC l] $mc [expr {$i_c / 2}] 4]
    dict set sizes MCT  [group $nmos $lu [dict get $MC tail_units] $i_c 2]
    dict set sizes MCD  [group $pmos [dict get $M3 l] $mcd $i_c 1]
    dict set sizes MCL  [group $pmos [dict get $M3 l] $mcd $i_c 1]
    dict set sizes MO   [group $nmos [dict get $MO l] $mo [expr {$i_o / 2}] 2]
    dict set sizes MOT  [group $nmos $lu [dict get $MO tail_units] $i_o 1]
    dict set sizes MOP  [group $pmos [dict get $MOP l] $mop [expr {$i_o / 2}] 1]
    dict set sizes MOM  [group $pmos [dict get $MOP l] $mop [expr {$i_o / 2}] 1]

    dict set sizes C_C [dict create value [cap_value $cc_units 1.0] model cap_cmim units $cc_units \
        unit_w [dict get $cap_unit w] unit_l [dict get $cap_unit l] count 2]
    dict set sizes CF [dict create value $cf model cap_cmim units $cf_units \
        unit_w [dict get $cap_unit w] unit_l [dict get $cap_unit l] count 2]
    dict set sizes CP [dict create value [cap_value $cp_units 1.0] model cap_cmim units $cp_units \
        unit_w [dict get $cap_unit w] unit_l [dict get $cap_unit l] count 2]
    dict set sizes RB [dict create value $r_drop model rppd squares [expr {$r_drop / $rppd_sheet}] count 1]
    dict set sizes RF [dict create value $rf model rppd squares [expr {$rf / $rppd_sheet}] count 2]
    dict set sizes RS [dict create value $r_sense model rppd squares [expr {$r_sense / $rppd_sheet}] count 2]
    dict set sizes CS [dict create value $sense_cap count 2]
    dict set sizes VOCM $vocm
    dict set sizes IBIAS $ibias
    dict set sizes currents [dict create unit $unit tail $tail branch $branch first_stage $i1 \
        second_stage $i4 replica $i_replica first_cmfb $i_c output_cmfb $i_o]

    # Mirrors: reference group and units, then each output group and units
    dict set sizes mirrors [dict create \
        tail_mirror [list MB0 $ref_units M1T $tail_units] \
        bias_n [list MB0 $ref_units MBN $branch_units MR4N $m4_replica_units \
            MCT [dict get $MC tail_units] MOT [dict get $MO tail_units]] \
        bias_p [list MBPD [dict get $MBP units] MBP [dict get $MBP units]] \
        first_cmfb [list MCD $mcd M3 $m3] \
        output_cmfb [list MOP $mop MOM $mop] \
        replica_m4 [list MR4 $mr4 M4 $m4]]
    return $sizes
}

# OPERATING POINT
#
# Node voltages of one corner by damped fixed-point steps over the table
# look-ups. Voltages are node voltages to ground, and the table takes
# magnitudes, so PMOS arguments are VDD less the node.

proc ota::get {sizes name key} {
    dict get $sizes $name $key
}

proc ota::wof {sizes name} {
    width [dict get $sizes $name units]
}

proc ota::settle {name old new} {
    if {![number $new]} {
        fail NO_CONVERGENCE "$name became $new"
    }
    expr {$old + 0.7 * ($new - $old)}
}

proc ota::bias {sizes mos} {
    variable vdd
    variable nmos
    variable pmos
    set lu [get $sizes MB0 l]

    set mb0 [diode $nmos $mos $lu [wof $sizes MB0] [dict get $sizes IBIAS] 0]
    set vbn [dict get $mb0 vgs]

    # PMOS bias: MBN sinks from the diode MBPD
    set vsg_bp 0.55
    set step 1.0
    for {set k 0} {$k < 50 && $step > 1e-7} {incr k} {
        set i_bn [current $nmos $mos $lu [wof $sizes MBN] $vbn [expr {$vdd - $vsg_bp}] 0]
        set mbpd [diode $pmos $mos [get $sizes MBPD l] [wof $sizes MBPD] $i_bn 0]
        set step [expr {abs([dict get $mbpd vgs] - $vsg_bp)}]
        set vsg_bp [dict get $mbpd vgs]
    }
    if {$step > 1e-7} {
        fail NO_CONVERGENCE "$mos: PMOS bias did not settle"
    }
    set mbn [point_at $nmos $mos $lu [wof $sizes MBN] $vbn [expr {$vdd - $vsg_bp}] 0]

    # Replica of M4 sets the first-stage common mode
    set vref 0.7
    set step 1.0
    for {set k 0} {$k < 50 && $step > 1e-7} {incr k} {
        set i_r4 [current $nmos $mos $lu [wof $sizes MR4N] $vbn $vref 0]
        set mr4 [diode $pmos $mos [get $sizes MR4 l] [wof $sizes MR4] $i_r4 0]
        set step [expr {abs($vdd - [dict get $mr4 vgs] - $vref)}]
        set vref [expr {$vdd - [dict get $mr4 vgs]}]
    }
    if {$step > 1e-7} {
        fail NO_CONVERGENCE "$mos: M4 replica did not settle"
    }
    set mr4n [point_at $nmos $mos $lu [wof $sizes MR4N] $vbn $vref 0]

    set devices [dict create MB0 $mb0 MBN $mbn MBPD $mbpd MR4N $mr4n MR4 $mr4]
    dict create vbn $vbn vsg_bp $vsg_bp vref $vref devices $devices
}

# Gate of a diode and its mirror that together carry total, the mirror at
# vds_mirror
proc ota::split_mirror {model corner l w_diode w_mirror total vds_mirror} {
    set low 0.1
    set high 1.2
    for {set k 0} {$k < 60} {incr k} {
        set vsg [expr {($low + $high) / 2}]
        set sum [expr {[current $model $corner $l $w_diode $vsg $vsg 0]
                       + [current $model $corner $l $w_mirror $vsg $vds_mirror 0]}]
        if {$sum > $total} {
            set high $vsg
        } else {
            set low $vsg
        }
    }
    expr {($low + $high) / 2}
}

# Mid-scale operating point: outputs at their common mode
proc ota::mid {sizes mos res bias} {
    variable vdd
    variable nmos
    variable pmos
    dict with bias {}
    set vocm [dict get $sizes VOCM]
    set lu [get $sizes MB0 l]
    set r_drop [expr {[get $sizes RB value] * $res}]

    set vt 0.25
    set vd1 [expr {$vt + 0.2}]
    set vb2 0.9
    set x $vref
    set vtc 0.3
    set vto 0.25
    set vout $vocm
    for {set k 0} {$k < 200} {incr k} {
        set before [list $vt $vd1 $vb2 $x $vtc $vto $vout]

        # First stage
        set i_t [current $nmos $mos $lu [wof $sizes M1T] $vbn $vt 0]
        set i_b [current $pmos $mos [get $sizes MBP l] [wof $sizes MBP] $vsg_bp [expr {$vdd - $vb2}] 0]
        set i1 [expr {($i_t - $i_b) / 2.0}]
        if {$i1 <= 0} {
            fail NO_CURRENT "$mos: the cascode branch takes the whole tail"
        }
        set m1 [point $nmos $mos [get $sizes M1 l] [wof $sizes M1] $i1 [expr {$vd1 - $vt}] $vt]
        set vt [settle vt $vt [expr {$vocm - [dict get $m1 vgs]}]]

        set vr [expr {$vt + $i_b * $r_drop}]
        set mb2 [diode $nmos $mos [get $sizes MB2 l] [wof $sizes MB2] $i_b $vr]
        set vb2 [settle vb2 $vb2 [expr {$vr + [dict get $mb2 vgs]}]]

        set m2 [point $nmos $mos [get $sizes M2 l] [wof $sizes M2] $i1 [expr {$x - $vd1}] $vd1]
        set vd1 [settle vd1 $vd1 [expr {$vb2 - [dict get $m2 vgs]}]]

        set m3 [point $pmos $mos [get $sizes M3 l] [wof $sizes M3] $i1 [expr {$vdd - $x}] 0]
        set vsg3 [dict get $m3 vgs]

        # First-stage CMFB: the reference sides of both pairs carry MCD's
        # current, the output sides the rest of each tail
        set mcd [point_at $pmos $mos [get $sizes MCD l] [wof $sizes MCD] $vsg3 $vsg3 0]
        set i_c [current $nmos $mos $lu [wof $sizes MCT] $vbn $vtc 0]
        set i_ref [expr {[dict get $mcd id] / 2}]
        if {$i_ref >= $i_c} {
            fail NO_CURRENT "$mos: M3 needs more than the first-stage CMFB can give"
        }
        set mcl [diode $pmos $mos [get $sizes MCL l] [wof $sizes MCL] [expr {2 * ($i_c - $i_ref)}] 0]
        set mc [point $nmos $mos [get $sizes MC l] [wof $sizes MC] $i_ref [expr {$vdd - $vsg3 - $vtc}] $vtc]
        set mcx [point $nmos $mos [get $sizes MC l] [wof $sizes MC] [expr {$i_c - $i_ref}] [expr {$vdd - [dict get $mcl vgs] - $vtc}] $vtc]
        set vtc [settle vtc $vtc [expr {$vref - [dict get $mc vgs]}]]
        set x [settle x $x [expr {$vtc + [dict get $mcx vgs]}]]

        # Second stage: M5 and M5C at the CMFB gate voltage, M5 through RF,
        # together sink what M4 gives
        set m4 [point_at $pmos $mos [get $sizes M4 l] [wof $sizes M4] [expr {$vdd - $x}] [expr {$vdd - $vout}] 0]
        set w5 [expr {[wof $sizes M5] + [wof $sizes M5C]}]
        set vgc [dict get [point $nmos $mos [get $sizes M5 l] $w5 [dict get $m4 id] $vout 0] vgs]

        # Output CMFB: MOP and its mirror MOM share the tail current. The
        # reference side (MOX, gate at VOCM) carries MOM's current into the
        # M5C gate node, the sense side MOP's, and the output common mode
        # settles where the sense side takes that current.
        set i_o [current $nmos $mos $lu [wof $sizes MOT] $vbn $vto 0]
        set vsg_op [split_mirror $pmos $mos [get $sizes MOP l] [wof $sizes MOP] [wof $sizes MOM] $i_o [expr {$vdd - $vgc}]]
        set mop [point_at $pmos $mos [get $sizes MOP l] [wof $sizes MOP] $vsg_op $vsg_op 0]
        set mom [point_at $pmos $mos [get $sizes MOM l] [wof $sizes MOM] $vsg_op [expr {$vdd - $vgc}] 0]
        set mox [point $nmos $mos [get $sizes MO l] [wof $sizes MO] [dict get $mom id] [expr {$vgc - $vto}] $vto]
        set mo [point $nmos $mos [get $sizes MO l] [wof $sizes MO] [dict get $mop id] [expr {$vdd - $vsg_op - $vto}] $vto]
        set vto [settle vto $vto [expr {$vocm - [dict get $mox vgs]}]]
        set vout [settle vout $vout [expr {$vto + [dict get $mo vgs]}]]

        set change 0.0
        foreach old $before new [list $vt $vd1 $vb2 $x $vtc $vto $vout] {
            set change [expr {max($change, abs($new - $old))}]
        }
        if {$change < 1e-7} {
            break
        }
    }
    if {$change >= 1e-7} {
        fail NO_CONVERGENCE "$mos: operating point did not settle, last step $change V"
    }

    set m1t [point_at $nmos $mos $lu [wof $sizes M1T] $vbn $vt 0]
    set mbp [point_at $pmos $mos [get $sizes MBP l] [wof $sizes MBP] $vsg_bp [expr {$vdd - $vb2}] 0]
    set m5 [point_at $nmos $mos [get $sizes M5 l] [wof $sizes M5] $vgc $vout 0]
    set m5c [point_at $nmos $mos [get $sizes M5C l] [wof $sizes M5C] $vgc $vout 0]
    set mct [point_at $nmos $mos $lu [wof $sizes MCT] $vbn $vtc 0]
    set mot [point_at $nmos $mos $lu [wof $sizes MOT] $vbn $vto 0]

    dict create vt $vt vd1 $vd1 vb2 $vb2 vr $vr x $x vtc $vtc vto $vto vout $vout \
        vgc $vgc vsg3 $vsg3 i1 $i1 i_t $i_t i_b $i_b i_c $i_c i_o $i_o \
        devices [dict create M1 $m1 M1T $m1t M2 $m2 M3 $m3 M4 $m4 M5 $m5 M5C $m5c \
            MB2 $mb2 MBP $mbp MC $mc MCX $mcx MCT $mct MCD $mcd MCL $mcl \
            MO $mo MOX $mox MOT $mot MOP $mop MOM $mom]
}

# One side with its output at vout, the shared nodes from mid
proc ota::side {sizes mos res mid bias vout} {
    variable vdd
    variable nmos
    variable pmos
    foreach key {vgc vd1 i1} {
        set $key [dict get $mid $key]
    }
    set r_sense [expr {[get $sizes RS value] * $res}]

    set m5 [point_at $nmos $mos [get $sizes M5 l] [wof $sizes M5] $vgc $vout 0]
    set m5c [point_at $nmos $mos [get $sizes M5C l] [wof $sizes M5C] $vgc $vout 0]
    set i4 [expr {[dict get $m5 id] + [dict get $m5c id] + ($vout - [dict get $mid vout]) / $r_sense}]
    set m4 [point $pmos $mos [get $sizes M4 l] [wof $sizes M4] $i4 [expr {$vdd - $vout}] 0]
    set xs [expr {$vdd - [dict get $m4 vgs]}]
    set m2 [point $nmos $mos [get $sizes M2 l] [wof $sizes M2] $i1 [expr {$xs - $vd1}] $vd1]
    set m3 [point $pmos $mos [get $sizes M3 l] [wof $sizes M3] $i1 [expr {$vdd - $xs}] 0]
    set m1 [dict get $mid devices M1]
    dict create vout $vout x $xs devices [dict create M1 $m1 M2 $m2 M3 $m3 M4 $m4 M5 $m5 M5C $m5c]
}

# FIGURES OF ONE CORNER

# Drain-source voltage of every device, by group and side
proc ota::drains {sizes mid bias} {
    variable vdd
    set result {}
    dict with mid {}
    set vocm [dict get $sizes VOCM]
    set b [dict get $bias devices]
    set m $devices

    lappend result MB0 - [dict get $b MB0 vds] [dict get $b MB0 vstar]
    lappend result MBN - [dict get $b MBN vds] [dict get $b MBN vstar]
    lappend result MBPD - [dict get $b MBPD vds] [dict get $b MBPD vstar]
    lappend result MBP - [dict get $m MBP vds] [dict get $m MBP vstar]
    lappend result MB2 - [dict get $m MB2 vds] [dict get $m MB2 vstar]
    lappend result MR4N - [dict get $b MR4N vds] [dict get $b MR4N vstar]
    lappend result MR4 - [dict get $b MR4 vds] [dict get $b MR4 vstar]
    lappend result M1T - [dict get $m M1T vds] [dict get $m M1T vstar]
    lappend result MC - [dict get $m MC vds] [dict get $m MC vstar]
    lappend result MC - [dict get $m MCX vds] [dict get $m MCX vstar]
    lappend result MCT - [dict get $m MCT vds] [dict get $m MCT vstar]
    lappend result MCD - [dict get $m MCD vds] [dict get $m MCD vstar]
    lappend result MCL - [dict get $m MCL vds] [dict get $m MCL vstar]
    lappend result MO - [dict get $m MO vds] [dict get $m MO vstar]
    lappend result MO - [dict get $m MOX vds] [dict get $m MOX vstar]
    lappend result MOT - [dict get $m MOT vds] [dict get $m MOT vstar]
    lappend result MOP - [dict get $m MOP vds] [dict get $m MOP vstar]
    lappend result MOM - [dict get $m MOM vds] [dict get $m MOM vstar]
    return $result
}

# Small-signal half circuit of one operating point
proc ota::small_signal {sizes corner mid side} {
    variable stage
    variable corners
    set res [dict get $corners $corner res]
    set cap [dict get $corners $corner cap]
    set d [dict get $side devices]
    foreach name {M1 M2 M3 M4 M5 M5C} {
        set $name [dict get $d $name]
    }
    set mc [dict get $mid devices MC]

    set r_cascode [cascode_rout [dict get $M2 gm] [dict get $M2 gmb] [dict get $M2 gds] [dict get $M1 gds]]
    set r1 [parallel $r_cascode [expr {1.0 / [dict get $M3 gds]}]]
    set r_sense [expr {[get $sizes RS value] * $res}]
    set r2_open [parallel [expr {1.0 / [dict get $M4 gds]}] [expr {1.0 / [dict get $M5 gds]}] [expr {1.0 / [dict get $M5C gds]}]]
    set r2 [parallel $r2_open $r_sense]

    set c1 [expr {[dict get $M4 cgg] + [dict get $M2 cdd] + [dict get $M3 cdd] + [dict get $mc cgg]
                  + [dict get $stage wiring_x] + [cap_value [get $sizes CP units] $cap]}]
    set c2 [expr {[dict get $stage load] + [dict get $stage wiring_out] + [dict get $M4 cdd]
                  + [dict get $M5 cdd] + [dict get $M5C cdd] + [get $sizes CS value]}]
    # M4's gate-drain capacitance sits across C_C, so take it out of both
    # node totals and add it to the Miller capacitance
    set cgd4 [dict get $M4 cgd]
    set c1 [expr {$c1 - $cgd4}]
    set c2 [expr {$c2 - $cgd4}]
    set cc [expr {[cap_value [get $sizes C_C units] $cap] + $cgd4}]
    set cin [expr {[dict get $M1 cgg] + [dict get $stage wiring_in]}]

    # Cascode pole at the M1 drain
    set c_source [expr {[dict get $M2 cgg] + [dict get $M1 cdd] + [dict get $stage wiring_x]}]
    set wc [expr {([dict get $M2 gm] + [dict get $M2 gmb]) / $c_source}]

    dict create gm1 [dict get $M1 gm] gm4 [dict get $M4 gm] g1 [expr {1.0 / $r1}] g2 [expr {1.0 / $r2}] \
        c1 $c1 c2 $c2 cc $cc cin $cin wc $wc \
        gm5 [dict get $M5 gm] cf [cap_value [get $sizes CF units] $cap] \
        rf [expr {[get $sizes RF value] * $res}] \
        cg5 [expr {[dict get $M5 cgg] + [dict get $stage wiring_gate]}] \
        r1 $r1 r2 $r2 r2_open $r2_open r_sense $r_sense
}

# Every figure of one sign-off corner
proc ota::evaluate {sizes corner {figures 1}} {
    variable corners
    variable stage
    variable swing
    variable kt
    variable pi
    variable vdd
    if {![dict exists $corners $corner]} {
        fail BAD_CORNER "unknown corner $corner"
    }
    set mos [dict get $corners $corner mos]
    set res [dict get $corners $corner res]

    set bias [bias $sizes $mos]
    set mid [mid $sizes $mos $res $bias]
    set vcm [dict get $mid vout]
    set center [side $sizes $mos $res $mid $bias $vcm]
    set low [side $sizes $mos $res $mid $bias [expr {$vcm - $swing}]]
    set high [side $sizes $mos $res $mid $bias [expr {$vcm + $swing}]]

    # HEADROOM AT BOTH SWING ENDS
    set headroom {}
    foreach {name where vds vstar} [drains $sizes $mid $bias] {
        lassign [headroom $vds $vstar] margin status
        lappend headroom [list $name $where $vds $vstar $margin $status]
    }
    set m1 [dict get $mid devices M1]
    lassign [headroom [dict get $m1 vds] [dict get $m1 vstar]] margin status
    lappend headroom [list M1 - [dict get $m1 vds] [dict get $m1 vstar] $margin $status]
    foreach end {low high} {
        set d [dict get [set $end] devices]
        foreach name {M2 M3 M4 M5 M5C} {
            set p [dict get $d $name]
            lassign [headroom [dict get $p vds] [dict get $p vstar]] margin status
            lappend headroom [list $name $end [dict get $p vds] [dict get $p vstar] $margin $status]
        }
    }
    if {!$figures} {
        return [dict create corner $corner headroom $headroom]
    }

    # GAIN
    set p [small_signal $sizes $corner $mid $center]
    set gain [dc_gain [dict get $p gm1] [dict get $p r1] [dict get $p gm4] [dict get $p r2]]
    set gain_ends {}
    foreach end {low high} {
        set q [small_signal $sizes $corner $mid [set $end]]
        lappend gain_ends [db [dc_gain [dict get $q gm1] [dict get $q r1] [dict get $q gm4] [dict get $q r2]]]
    }

    # FREQUENCY RESPONSE
    set ugf [unity_gain $p]
    set w_u [expr {2 * $pi * $ugf}]
    lassign [transconductances $p $w_u] gm1_u gmf_u
    set ugf_miller [expr {[dict get $p gm1] / (2 * $pi * [dict get $p cc])}]
    set gmf_ratio [expr {[cabs $gmf_u] / [dict get $p gm1]}]
    set ff_term [expr {([cabs $gmf_u] * ([dict get $p c1] + [dict get $p cc]) - [dict get $p gm1] * [dict get $p cc])
                       / ([dict get $p gm4] * [dict get $p cc])}]
    set zero [zero [dict get $p gm1] [dict get $p gm4] [cabs $gmf_u] [dict get $p g1] [dict get $p c1] [dict get $p cc]]
    set pole [output_pole [dict get $p gm4] [dict get $p c2]]
    lassign [phase_margin $p integrate 0] pm_integrate f_integrate
    set pm_reset Inf
    foreach r_switch [dict get $stage switch] {
        lassign [phase_margin $p reset $r_switch] pm f_reset
        set pm_reset [expr {min($pm_reset, $pm)}]
    }

    # NOISE AT 1 MHZ
    set d [dict get $center devices]
    set m2 [dict get $d M2]
    set m1 [dict get $d M1]
    set cascode_share [expr {[dict get $m1 gds] / ([dict get $m2 gm] + [dict get $m2 gmb] + [dict get $m1 gds])}]
    set s1 [expr {[dict get $m1 sid] + [dict get $d M3 sid] + [dict get $m2 sid] * $cascode_share ** 2}]
    set w1 [expr {2 * $pi * 1e6}]
    set gate [cdiv {1.0 0.0} [list 1.0 [expr {$w1 * ([dict get $p cf] + [dict get $p cg5]) * [dict get $p rf]}]]]
    set rf_noise [expr {4 * $kt * [dict get $p rf] * [cabs $gate] ** 2 * [dict get $p gm5] ** 2}]
    set s2 [expr {[dict get $d M4 sid] + [dict get $d M5 sid] + [dict get $d M5C sid]
                  + 4 * $kt / [dict get $p r_sense] + $rf_noise}]
    set noise [expr {[input_noise $p 1e6 $s1 $s2] * 1e9}]

    # OFFSET
    set a1 [expr {[dict get $p gm1] * [dict get $p r1]}]
    set entries {}
    foreach {name avt gain_to_input} [list \
            M1 avt_n 1.0 \
            M2 avt_n [expr {[dict get $m1 gds] / [dict get $p gm1]}] \
            M3 avt_p [expr {[dict get $d M3 gm] / [dict get $p gm1]}] \
            M4 avt_p [expr {1.0 / $a1}] \
            M5 avt_n [expr {[dict get $d M5 gm] / [dict get $p gm4] / $a1}] \
            M5C avt_n [expr {[dict get $d M5C gm] / [dict get $p gm4] / $a1}]] {
        set dev [dict get $d $name]
        lappend entries [list [dict get $stage $avt] [dict get $dev w] [dict get $dev l] $gain_to_input]
    }
    set offset [offset $entries]

    # SUPPLY
    set b [dict get $bias devices]
    set supply [expr {[dict get $mid i_t] + 2 * [dict get $d M4 id] + 2 * [dict get $mid i_c]
                      + [dict get $mid i_o] + [dict get $sizes IBIAS] + [dict get $b MBN id]
                      + [dict get $b MR4N id]}]

    dict create corner $corner mos $mos bias $bias mid $mid headroom $headroom small $p \
        gain_db [db $gain] gain_ends $gain_ends \
        sense_ratio [expr {[dict get $p r_sense] / [dict get $p r2_open]}] \
        ugf_mhz [expr {$ugf / 1e6}] ugf_miller_mhz [expr {$ugf_miller / 1e6}] \
        ff_term $ff_term gmf_ratio $gmf_ratio zero_mhz [expr {$zero / 1e6}] \
        pole_mhz [expr {$pole / 1e6}] pole_ratio [expr {$pole / $ugf}] \
        pm_integrate $pm_integrate pm_reset $pm_reset \
        noise_nv $noise offset_mv $offset supply_ma [expr {$supply * 1e3}] \
        cm_first_mv [expr {([dict get $mid x] - [dict get $bias vref]) * 1e3}] \
        cm_out_mv [expr {($vcm - [dict get $sizes VOCM]) * 1e3}]
}

# VOCM

# Lowest headroom margin over every device and corner, and where it sits
proc ota::lowest_margin {sizes} {
    variable corners
    set lowest Inf
    set where ""
    foreach corner [dict keys $corners] {
        foreach entry [dict get [evaluate $sizes $corner 0] headroom] {
            lassign $entry name end vds vstar margin
            if {$margin < $lowest} {
                set lowest $margin
                set where "$name $end $corner"
            }
        }
    }
    list $lowest $where
}

# VOCM from 0.60 to 0.70 V with the largest lowest margin, with one report
# line a candidate
proc ota::choose_vocm {} {
    variable design
    set best ""
    set lines {}
    for {set k 60} {$k <= 70} {incr k} {
        set vocm [expr {$k / 100.0}]
        dict set design vocm $vocm
        if {[catch {lowest_margin [size]} result]} {
            lappend lines [format "  %.2f V  no operating point: %s" $vocm $result]
            continue
        }
        lassign $result lowest where
        lappend lines [format "  %.2f V  %4.0f mV at %s" $vocm [expr {$lowest * 1e3}] $where]
        if {$best eq "" || $lowest > $best_margin} {
            set best $vocm
            set best_margin $lowest
        }
    }
    if {$best eq ""} {
        fail NO_VOCM "no VOCM from 0.60 to 0.70 V gives an operating point"
    }
    dict set design vocm $best
    list $best $lines
}

# FAULT PREDICTIONS

# Unity-gain frequency with a quarter of the tail's units, reference unchanged
proc ota::fault_tail {sizes corner} {
    dict set sizes M1T units [expr {[get $sizes M1T units] / 4}]
    dict get [evaluate $sizes $corner] ugf_mhz
}

# 1 MHz noise with half the width of M1
proc ota::fault_pair {sizes corner} {
    dict set sizes M1 units [expr {[get $sizes M1 units] / 2}]
    dict get [evaluate $sizes $corner] noise_nv
}

# REPORT

proc ota::line {label values format} {
    set text [format %-26s $label]
    foreach value $values {
        append text [format " %10s" [format $format $value]]
    }
    return $text
}

# Report text of every corner and the list of failures
proc ota::report {sizes results faults} {
    variable rows
    variable corners
    set names [dict keys $corners]
    set out {}
    set failures {}

    lappend out "SIZES"
    lappend out [format "%-6s %-13s %5s %5s %6s %9s" group model w l units id_uA]
    dict for {name group} $sizes {
        if {[dict exists $group model] && [dict exists $group units] && [dict exists $group l]} {
            lappend out [format "%-6s %-13s %5g %5g %6d %9.1f" $name [dict get $group model] \
                [dict get $group w] [dict get $group l] [dict get $group units] [expr {[dict get $group id] * 1e6}]]
        }
    }
    foreach name {C_C CF CP} {
        lappend out [format "%-6s %d units of cap_cmim, %.3f pF" $name [get $sizes $name units] [expr {[get $sizes $name value] * 1e12}]]
    }
    foreach name {RB RF RS} {
        lappend out [format "%-6s rppd %.0f Ohm, %.0f squares" $name [get $sizes $name value] [get $sizes $name squares]]
    }
    lappend out [format "%-6s %.0f fF" CS [expr {[get $sizes CS value] * 1e15}]]
    lappend out [format "VOCM   %.2f V, IBIAS %.0f uA" [dict get $sizes VOCM] [expr {[dict get $sizes IBIAS] * 1e6}]]
    lappend out ""

    # HEADROOM
    lappend out "HEADROOM, Vds - V* in mV, the lower swing end where two; ! below zero, ~ below 50 mV"
    lappend out [line device $names %s]
    set order {}
    foreach entry [dict get [dict get $results tt] headroom] {
        set name [lindex $entry 0]
        if {$name ni $order} {
            lappend order $name
        }
    }
    foreach name $order {
        set values {}
        foreach corner $names {
            set low Inf
            set mark ""
            foreach entry [dict get [dict get $results $corner] headroom] {
                lassign $entry device where vds vstar margin status
                if {$device ne $name} {
                    continue
                }
                if {$margin < $low} {
                    set low $margin
                    set mark [dict get {ok "" low ~ fail !} $status]
                }
                if {$status eq "fail"} {
                    lappend failures "$corner: $name ($where) Vds [format %.3f $vds] V below V* [format %.3f $vstar] V"
                }
            }
            lappend values [format "%.0f%s" [expr {$low * 1e3}] $mark]
        }
        lappend out [line $name $values %s]
    }
    lappend out ""

    # ROWS
    lappend out "ROWS"
    lappend out "[line figure $names %s]      worst           limit  margin"
    foreach {row key label} {
        dc_gain gain_db {dc gain dB}
        unity_gain ugf_mhz {unity gain MHz}
        phase_margin pm_integrate {phase margin integrate deg}
        phase_margin pm_reset {phase margin reset deg}
        input_noise noise_nv {noise 1 MHz nV/rtHz}
        offset offset_mv {offset 3 sigma mV}
        supply_current supply_ma {supply mA}
    } {
        set spec [dict get $rows $row]
        set values [dict create]
        foreach corner $names {
            dict set values $corner [dict get [dict get $results $corner] $key]
        }
        lassign [worst $values [dict get $spec sense]] where value
        set limit [dict get $spec limit]
        set margin [expr {[dict get $spec sense] eq "min" ? $value - $limit : $limit - $value}]
        set text "[line $label [dict values $values] %.2f]  [format %-14s $where] [format %6g $limit] [format %+7.2f $margin]"
        if {[dict exists $spec goal]} {
            append text [format ", goal %g %+.2f" [dict get $spec goal] [expr {$value - [dict get $spec goal]}]]
        }
        if {![meets $value [dict get $spec sense] $limit]} {
            append text "  MISS"
            lappend failures "$row: [format %.2f $value] at $where against $limit"
        }
        lappend out $text
    }
    lappend out ""

    # DESIGN CHECKS
    lappend out "DESIGN CHECKS"
    foreach {key label format} {
        gain_low {gain at the swing ends dB} %.2f
        ugf_miller_mhz {gm1/(2 pi C_C) MHz} %.1f
        ff_term {feed-forward term} %.2f
        gmf_ratio {gmf/gm1 at the ugf} %.2f
        zero_mhz {Miller zero MHz} %.0f
        pole_mhz {output pole gm4/C_out MHz} %.0f
        pole_ratio {output pole / ugf} %.2f
        sense_ratio {sense R / output R} %.1f
        cm_first_mv {first-stage CM error mV} %.1f
        cm_out_mv {output CM error mV} %.1f
    } {
        set values {}
        foreach corner $names {
            set result [dict get $results $corner]
            if {$key eq "gain_low"} {
                lappend values [tcl::mathfunc::min {*}[dict get $result gain_ends]]
            } else {
                lappend values [dict get $result $key]
            }
        }
        lappend out [line $label $values $format]
    }
    lappend out "[format %-26s {}] rules: gmf/gm1 at least 1.2, zero below 0 (left half-plane), pole ratio at least 2.5, sense ratio at least 10"
    foreach corner $names {
        set result [dict get $results $corner]
        foreach {key sense bound text} {
            gmf_ratio min 1.2 {gmf below 1.2 gm1}
            zero_mhz max 0 {Miller zero in the right half-plane}
            pole_ratio min 2.5 {output pole under 2.5 times the ugf}
            sense_ratio min 10 {sense divider under ten times the output resistance}
        } {
            if {![meets [dict get $result $key] $sense $bound]} {
                lappend failures "$corner: $text"
            }
        }
    }
    lappend out ""

    # FAULTS
    lappend out "FAULT PREDICTIONS, miss where the faulted figure still meets the row"
    set unknown {}
    foreach {fault key row label} {
        tail ugf_mhz unity_gain {quarter tail, ugf MHz}
        pair noise_nv input_noise {half M1, noise nV/rtHz}
    } {
        set values {}
        set verdicts {}
        set spec [dict get $rows $row]
        foreach corner $names {
            set value [dict get $faults $corner $fault]
            if {[lindex $value 0] eq "none"} {
                lappend values none
                lappend verdicts unknown
                lappend unknown "$corner, $label: [lindex $value 1]"
            } else {
                lappend values [format %.2f $value]
                lappend verdicts [fault_verdict $value [dict get $spec sense] [dict get $spec limit]]
            }
        }
        lappend out [line $label $values %s]
        lappend out [line "  against $row" $verdicts %s]
    }
    foreach entry $unknown {
        lappend out "  no figure at $entry"
    }
    list [join $out "\n"] $failures
}

# OUTPUT FILES

proc ota::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# sizes.tcl for the generators and netlists
proc ota::sizes_script {sizes} {
    set lines [list "# written by sizing/ota.tcl, do not edit" "set sizes \{"]
    dict for {name value} $sizes {
        if {[llength $value] > 1} {
            set fields {}
            dict for {key field} $value {
                if {[string is double -strict $field] && ![string is integer -strict $field]} {
                    set field [format %.6g $field]
                }
                lappend fields $key $field
            }
            lappend lines "    $name [list $fields]"
        } else {
            lappend lines "    $name $value"
        }
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Device list at tt for the table check
proc ota::devices_script {result} {
    set lines [list "# written by sizing/ota.tcl, do not edit" "set devices \{"]
    set points [dict merge [dict get $result bias devices] [dict get $result mid devices]]
    dict for {name p} $points {
        lappend lines [format "    {name %s model %s w 5 l %g units %g id %.6e vds %.6f vsb %.6f vgs %.6f}" \
            $name [dict get $p model] [dict get $p l] [dict get $p units] [dict get $p id] \
            [dict get $p vds] [dict get $p vsb] [dict get $p vgs]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# MAIN

proc ota::main {arguments} {
    variable root
    variable corners
    set tables [file join $root build gmid]
    set sizes_path [file join $root sizing sizes.tcl]
    set build [file join $root build sizing]
    foreach {option value} $arguments {
        switch -- $option {
            -tables {set tables $value}
            -sizes {set sizes_path $value}
            -build {set build $value}
            default {fail BAD_ARGUMENT "unknown option $option"}
        }
    }
    if {[llength $arguments] % 2} {
        fail BAD_ARGUMENT "options come in pairs"
    }

    source [file join $root gmid lookup.tcl]
    gmid::use $tables
    lassign [choose_vocm] vocm candidates
    set sizes [size]

    set results [dict create]
    set faults [dict create]
    foreach corner [dict keys $corners] {
        dict set results $corner [evaluate $sizes $corner]
        foreach fault {tail pair} {
            if {[catch {fault_$fault $sizes $corner} value]} {
                set value [list none $value]
            }
            dict set faults $corner $fault $value
        }
    }
    # Currents at tt replace the design values, mirrors carry their Vds error
    set tt [dict get $results tt]
    set points [dict merge [dict get $tt bias devices] [dict get $tt mid devices]]
    dict for {name group} $sizes {
        if {[dict exists $points $name]} {
            dict set sizes $name id [dict get $points $name id]
        }
    }

    lassign [report $sizes $results $faults] text failures
    set text "VOCM, lowest Vds - V* over every device and corner\n[join $candidates \n]\n\n$text"
    if {$failures eq {}} {
        append text "\nRESULT: every device in saturation and every row met at every corner\n"
    } else {
        append text "\nRESULT: FAIL\n"
        foreach failure $failures {
            append text "  $failure\n"
        }
    }
    puts -nonewline $text

    write_file $sizes_path [sizes_script $sizes]
    write_file [file join $build devices.tcl] [devices_script [dict get $results tt]]
    write_file [file join $build report.txt] $text
    expr {$failures eq {} ? 0 : 1}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ota::main $argv} status options]} {
        puts stderr "sizing: $status"
        exit 1
    }
    exit $status
}
