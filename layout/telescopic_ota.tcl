# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/telescopic_ota.tcl

# the body runs again inside catch because magic exits with 0 after a failed script
if {![info exists building]} {
    set building 1
    if {[catch {source [info script]}]} {
        puts stderr $errorInfo
        exit 1
    }
    quit -noprompt
}

source layout/telescopic_ota_sizes.tcl

# rows from bottom to top, each a device group with a ring of its own and, where its devices must
# match, a shorted dummy at both ends; the outputs join the two cascode rows, and the sensing devices
# of the boosters sit beside the cascodes whose source they share
set floorplan {
    {nfet bare {MN}}
    {nfet dummies {MNI1 MNI2}}
    {nfet dummies {MBN1S} {MNC1 MNC2} {MBN2S}}
    {pfet dummies {MBP1S} {MPC1 MPC2} {MBP2S}}
    {pfet dummies {MP1 MP2}}
    {nfet bare {MBN1T MBN2T} {MBN1A MBN2A} {MBN1B MBN2B} {MBP1LA MBP2LA} {MBP1LB MBP2LB} {MBP1F MBP2F}
        {MB0} {MB1} {MRP} {MRR} {MRNS}}
    {pfet bare {MBP1T MBP2T} {MBP1A MBP2A} {MBP1B MBP2B} {MBN1LA MBN2LA} {MBN1LB MBN2LB} {MBN1F MBN2F}
        {MB2} {MRN} {MRPS} {MRPT} {MPR} {MPCR}}
    {nfet bare {SAPVN SANVN} {SAPON SANON} {SAPRN SANRN} {SAPFN SANFN}
        {SBPVN SBNVN} {SBPON SBNON} {SBPRN SBNRN} {SBPFN SBNFN}}
    {pfet bare {SAPVP SANVP} {SAPOP SANOP} {SAPRP SANRP} {SAPFP SANFP}
        {SBPVP SBNVP} {SBPOP SBNOP} {SBPRP SBNRP} {SBPFP SBNFP}}
}
set cap_order {C1AP C1BP C2P C2N C1BN C1AN}

# nets of the main branch get wide tracks and trunks
set supplies {vdd vss}
set wide_nets {vdd vss tail xn1 xn2 outn outp xp1 xp2}

# trunk columns of the ports from left to right, mirrored about vdd; an input shares its side
# with an output only because their trunks never overlap in height
set port_columns {vss inp outp vdd outn inn cmfb phi1 phi1_b phi2 phi2_b vcm ibias}

set port_use {vdd power vss ground}
set port_class {outp output outn output cmfb inout vdd inout vss inout}

set out_gds build/gds/$block.gds
set out_lef build/lef/$block.lef
file delete $out_gds $out_lef

# everything below is in magic internal units
units internal
snap internal
set scale [cif scale out]

proc u {microns} {
    return [expr {int(round($microns / $::scale))}]
}

proc even {value} {
    return [expr {$value + ($value & 1)}]
}

set diff_space   [u 0.28]
set poly_gap     [u 0.10]
set pad_half     [u 0.145]
set pad_rise     [u 0.12]
set ring_clear   [u 0.40]
set ring_tap     [u 0.085]
set ring_edge    [u 0.265]
set band_gap     [u 0.30]
set band_join    [u 0.10]
set track_half   [dict create m3 [u 0.17] m1 [u 0.13]]
set wide_half    [u 0.40]
set track_space  [dict create m3 [u 0.30] m1 [u 0.14]]
set track_end    [u 0.20]
set stub_half    [u 0.14]
set trunk_half   [u 0.14]
set trunk_space  [u 0.16]
set trunk_gap    [u 0.60]
set trunk_margin [u 0.60]
set via1_half    [u 0.13]
set via2_half    [u 0.14]
set via3_half    [u 0.16]
set via_lap      [u 0.03]
set via2_lap     [u 0.05]
set m3_via_lap   [u 0.025]
set spur_half    [u 0.15]
set cap_space    [u 1.20]
set huge         1000000000

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc box_of {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc via1 {x y} {
    paint_box via1 [expr {$x - $::via1_half}] [expr {$y - $::via1_half}] \
        [expr {$x + $::via1_half}] [expr {$y + $::via1_half}]
}

proc via2 {x y} {
    paint_box via2 [expr {$x - $::via2_half}] [expr {$y - $::via2_half}] \
        [expr {$x + $::via2_half}] [expr {$y + $::via2_half}]
}

# device cells

proc mos_cell {model w l nf} {
    global cells
    set key $model/$w/$l/$nf
    if {[dict exists $cells $key]} {
        return $key
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__${model}_01v8 \
        w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 100]
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    set diff [dict get {nfet ndiff pfet pdiff} $model]
    set contact [dict get {nfet ndiffc pfet pdiffc} $model]
    lassign [box_of $diff $x1 $y1 $x2 $y2] dx1 dy1 dx2 dy2
    set edge [u 0.30]
    lassign [box_of $contact $dx1 $y1 [expr {$dx1 + $edge}] $y2] lx1 - lx2 -
    lassign [box_of $contact [expr {$dx2 - $edge}] $y1 $dx2 $y2] rx1 - rx2 -
    lassign [box_of m1 $x1 $y1 $x2 [expr {$dy1 - 1}]] gx1 gy1 gx2 gy2
    lassign [box_of poly $x1 $y1 $x2 $y2] px1 py1 px2 -
    # short gates get their contacts on alternate ends, and a poly bar below joins the upper ones
    lassign [box_of polycont $x1 [expr {$dy2 + 1}] $x2 $y2] tx1 - tx2 -
    set alternate [expr {$tx2 - $tx1 > 1}]
    lassign [box_of m1 $x1 [expr {$dy2 + 1}] $x2 $y2] - ty1 - ty2
    set low [expr {min($y1, $gy2 - 2 * $::via1_half - 2 * $::via_lap)}]
    set left [expr {($lx1 + $lx2) / 2}]
    set right [expr {($rx1 + $rx2) / 2}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$left + ($right - $left) * $i / $nf}]
    }
    dict set cells $key [dict create name $name nf $nf \
        x1 $x1 x2 $x2 low [expr {$low - $dy1}] high [expr {$y2 - $dy1}] \
        dx1 $dx1 dx2 $dx2 dy1 $dy1 dy2 $dy2 columns $columns \
        strip [expr {$rx2 + $::via_lap}] gate [expr {$left + ($right - $left) / (2 * $nf)}] \
        gx1 $gx1 gx2 $gx2 gy1 $gy1 gy2 $gy2 alternate $alternate px1 $px1 px2 $px2 py1 $py1 \
        ty1 $ty1 ty2 $ty2]
    return $key
}

proc cap_cell {w l} {
    global cells
    set key mim/$w/$l
    if {[dict exists $cells $key]} {
        return $key
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    lassign [box_of mimcap $x1 $y1 $x2 $y2] cx1 - cx2 -
    lassign [box_of mimcc $x1 $y1 $x2 $y2] - ty1 - -
    lassign [box_of m3 $x1 $y1 $x2 $y2] - my1 - my2
    lassign [box_of via3 $x1 $y1 $x2 $y2] vx1 - vx2 -
    dict set cells $key [dict create name $name x1 $x1 x2 $x2 plate_y1 $my1 plate_y2 $my2 \
        top [expr {($cx1 + $cx2) / 2}] top_y1 $ty1 bottom [expr {($vx1 + $vx2) / 2}]]
    return $key
}

# a group becomes units of shared diffusion, as {device fingers flip}; two devices of equal, even
# finger count are placed A B A about the centre, so a linear gradient cancels along the row and across it

proc group_units {group} {
    global device_of
    if {[llength $group] == 2} {
        lassign $group a b
        set na [dict get $device_of $a fingers]
        set nb [dict get $device_of $b fingers]
        if {$na == $nb && $na % 2 == 0} {
            return [list [list $a [expr {$na / 2}] 0] [list $b $nb 0] [list $a [expr {$na / 2}] 1]]
        }
        return [list [list $a $na 0] [list $b $nb 1]]
    }
    set units {}
    foreach name $group {
        lappend units [list $name [dict get $device_of $name fingers] 0]
    }
    return $units
}

proc unit_cell {model name fingers} {
    global device_of
    return [mos_cell $model [dict get $device_of $name w] [dict get $device_of $name l] $fingers]
}

proc row_width {model groups} {
    set width 0
    foreach group $groups {
        foreach unit [group_units $group] {
            lassign $unit name fingers
            set cell [dict get $::cells [unit_cell $model $name $fingers]]
            incr width [expr {[dict get $cell dx2] - [dict get $cell dx1] + $::diff_space}]
        }
    }
    return $width
}

# the source and drain of each column, from the left, with sources at both ends of an even unit

proc column_nets {pins fingers} {
    set nets {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend nets [dict get $pins [expr {$i % 2 ? "d" : "s"}]]
    }
    return $nets
}

# device table

set cells [dict create]
set device_of [dict create]
foreach device $devices {
    dict set device_of [dict get $device name] $device
}

set rows {}
set models {}
set ends {}
set placed {}
foreach row $floorplan {
    set groups {}
    foreach group [lrange $row 2 end] {
        set kept {}
        foreach name $group {
            # names the sizes no longer hold are skipped, and a device of the other kind joins the leftovers
            if {[dict exists $device_of $name] && [dict get $device_of $name model] eq [lindex $row 0]} {
                lappend kept $name
                lappend placed $name
            }
        }
        if {[llength $kept]} {
            lappend groups $kept
        }
    }
    lappend rows $groups
    lappend models [lindex $row 0]
    lappend ends [lindex $row 1]
}
set caps {}
foreach name $cap_order {
    if {[dict exists $device_of $name] && [dict get $device_of $name model] eq "mim"} {
        lappend caps $name
    }
}

# devices left out of the floorplan go to the shortest row of their kind, one without dummies if there is one
foreach device $devices {
    set name [dict get $device name]
    set model [dict get $device model]
    if {$model eq "mim"} {
        if {$name ni $caps} {
            lappend caps $name
        }
        continue
    }
    if {$name in $placed} {
        continue
    }
    set best -1
    for {set r 0} {$r < [llength $rows]} {incr r} {
        if {[lindex $models $r] ne $model} {
            continue
        }
        set width [row_width $model [lindex $rows $r]]
        set bare [expr {[lindex $ends $r] eq "bare"}]
        if {$best < 0 || $bare > $best_bare || ($bare == $best_bare && $width < $best_width)} {
            set best_bare $bare
            set best $r
            set best_width $width
        }
    }
    if {$best < 0} {
        error "no row holds $model devices, so $name has no place"
    }
    lset rows $best [concat [lindex $rows $best] [list [list $name]]]
}
for {set r [expr {[llength $rows] - 1}]} {$r >= 0} {incr r -1} {
    if {![llength [lindex $rows $r]]} {
        set rows [lreplace $rows $r $r]
        set models [lreplace $models $r $r]
        set ends [lreplace $ends $r $r]
    }
}

# row plans, with x from the left ring centre line and y from the diffusion bottom

set stubs {}
set plans {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set model [lindex $models $r]
    set units {}
    foreach group [lindex $rows $r] {
        set units [concat $units [group_units $group]]
    }
    set first [lindex $units 0 0]
    set last [lindex $units end 0]
    set sites {}
    if {[lindex $ends $r] eq "dummies"} {
        lappend sites [list dummy [unit_cell $model $first 1] 0]
    }
    foreach unit $units {
        lassign $unit name fingers flip
        lappend sites [list $name [unit_cell $model $name $fingers] $flip]
    }
    if {[lindex $ends $r] eq "dummies"} {
        lappend sites [list dummy [unit_cell $model $last 1] 1]
    }

    set low 0
    set high 0
    set places {}
    set edge {}
    foreach site $sites {
        lassign $site name key flip
        set cell [dict get $cells $key]
        if {$edge eq {}} {
            set x [expr {$ring_tap + $ring_clear - [dict get $cell x1]}]
        } else {
            set x [expr {$edge + $diff_space - [dict get $cell dx1]}]
        }
        set edge [expr {$x + [dict get $cell dx2]}]
        set right [expr {$x + [dict get $cell x2]}]
        set low [expr {min($low, [dict get $cell low])}]
        set high [expr {max($high, [dict get $cell high])}]
        lappend places $x
        if {$name eq "dummy"} {
            continue
        }
        set pins [dict get $device_of $name pins]
        set sign [expr {$flip ? -1 : 1}]
        set top [expr {[dict get $cell dy2] - [dict get $cell dy1] - 2 * $via1_half - 2 * $via_lap}]
        set gate [expr {[dict get $cell gy2] - [dict get $cell dy1]}]
        foreach column [dict get $cell columns] net [column_nets $pins [dict get $cell nf]] {
            lappend stubs [list $net s$r [expr {$x + $sign * $column}] $r $top up]
        }
        lappend stubs [list [dict get $pins g] g$r [expr {$x + $sign * [dict get $cell gate]}] $r $gate down]
    }
    set width [even [expr {$right + $ring_clear + $ring_tap}]]
    set bottom [expr {$low - $ring_clear - $ring_tap}]
    set height [even [expr {$high + $ring_clear + $ring_tap - $bottom}]]
    lappend plans [dict create model $model sites $sites places $places \
        width $width bottom $bottom height $height]
}

# cap row, with y from the bottom plate's lower edge

# the top plate's landing pad stays 1.2 um (capm.2b) from the bottom plate
set via3_y [expr {-[u 1.30] - $via3_half}]
set via2_y [expr {$via3_y - [u 0.50]}]
set cap_places {}
set cursor 0
set cap_high 0
foreach name $caps {
    set key [cap_cell [dict get $device_of $name w] [dict get $device_of $name l]]
    set cell [dict get $cells $key]
    set x [expr {$cursor - [dict get $cell x1]}]
    lappend cap_places [list $name $key $x]
    set cursor [expr {$x + [dict get $cell x2] + $cap_space}]
    set cap_high [expr {max($cap_high, [dict get $cell plate_y2] - [dict get $cell plate_y1])}]
    set pins [dict get $device_of $name pins]
    set fixed [expr {$via2_y + $via2_half + $via2_lap}]
    lappend stubs [list [dict get $pins top] cap [expr {$x + [dict get $cell top]}] cap $fixed down]
    lappend stubs [list [dict get $pins bottom] cap [expr {$x + [dict get $cell bottom]}] cap $fixed down]
}
set cap_width [expr {$cursor - $cap_space}]
set cap_low [expr {$via2_y - $via2_half - $via2_lap - $band_gap}]

# rows stand against the trunks on the right, which keeps every track to a trunk short
set right_edge $cap_width
foreach plan $plans {
    set right_edge [expr {max($right_edge, [dict get $plan width] + $ring_edge)}]
}
set shifts {}
foreach plan $plans {
    lappend shifts [expr {$right_edge - $ring_edge - [dict get $plan width]}]
}
set moved {}
foreach stub $stubs {
    set row [lindex $stub 3]
    if {$row ne "cap"} {
        lset stub 2 [expr {[lindex $stub 2] + [lindex $shifts $row]}]
    }
    lappend moved $stub
}
set stubs $moved

# a gate band lies below each row, a source and drain band above it, and one more band under the caps

set bands {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    lappend bands g$r s$r
}
lappend bands cap
set band_nets [dict create]
set net_bands [dict create]
foreach stub $stubs {
    lassign $stub net band x
    if {[dict exists $band_nets $band $net]} {
        dict set band_nets $band $net [concat [dict get $band_nets $band $net] $x]
    } else {
        dict set band_nets $band $net [list $x]
    }
    if {![dict exists $net_bands $net] || $band ni [dict get $net_bands $net]} {
        dict lappend net_bands $net $band
    }
}

# nets in two bands or more, and ports, run to a trunk on the right
set trunked $ports
dict for {net seen} $net_bands {
    if {[llength $seen] > 1 && $net ni $trunked} {
        lappend trunked $net
    }
}

proc half_width {net layer} {
    if {$layer eq "m3" && $net in $::wide_nets} {
        return $::wide_half
    }
    return [dict get $::track_half $layer]
}

# tracks lie on metal3 and on metal1 underneath, with wide nets on metal3 only
set tracks [dict create]
set band_height [dict create]
foreach band $bands {
    set spans {}
    if {[dict exists $band_nets $band]} {
        dict for {net xs} [dict get $band_nets $band] {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
            set x2 [expr {$net in $trunked ? $huge : [tcl::mathfunc::max {*}$xs] + $track_end}]
            lappend spans [list $net $x1 $x2 [expr {$net in $wide_nets ? 0 : 1}]]
        }
    }
    set slots {m3 {} m1 {}}
    set used {m3 0 m1 0}
    foreach span [lsort -integer -index 1 [lsort -integer -index 3 $spans]] {
        lassign $span net x1 x2
        set choices [expr {$net in $wide_nets ? {m3} : {m1 m3}}]
        set found {}
        foreach layer $choices {
            set half [half_width $net $layer]
            set s 0
            foreach slot [dict get $slots $layer] {
                lassign $slot end y slot_half
                if {$slot_half == $half && $end + [dict get $track_space $layer] <= $x1} {
                    set found [list $layer $s $y]
                    break
                }
                incr s
            }
            if {[llength $found]} {
                break
            }
        }
        if {[llength $found]} {
            lassign $found layer s y
            dict set slots $layer [lreplace [dict get $slots $layer] $s $s [list $x2 $y [half_width $net $layer]]]
        } else {
            set layer {}
            foreach choice $choices {
                set grown [expr {[dict get $used $choice] + 2 * [half_width $net $choice] + [dict get $track_space $choice]}]
                if {$layer eq {} || $grown < $best} {
                    set layer $choice
                    set best $grown
                }
            }
            set half [half_width $net $layer]
            set y [expr {[dict get $used $layer] + [dict get $track_space $layer] / 2 + $half}]
            dict set used $layer $best
            dict lappend slots $layer [list $x2 $y $half]
        }
        dict set tracks $band $net [list $layer $y [half_width $net $layer]]
    }
    dict set band_height $band [expr {max([dict get $used m3], [dict get $used m1])}]
}

# vertical stack

set y 0
set band_y [dict create]
set row_y {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set plan [lindex $plans $r]
    dict set band_y g$r $y
    incr y [expr {[dict get $band_height g$r] + $band_gap + $ring_edge}]
    lappend row_y [expr {$y - [dict get $plan bottom]}]
    incr y [expr {[dict get $plan height] + $ring_edge + $band_gap}]
    dict set band_y s$r $y
    incr y [expr {[dict get $band_height s$r] + $band_join}]
}
dict set band_y cap $y
incr y [dict get $band_height cap]
set cap_y [expr {$y - $cap_low}]
set block_top [expr {$cap_y + $cap_high}]

proc track {band net} {
    lassign [dict get $::tracks $band $net] layer y half
    return [list $layer [expr {[dict get $::band_y $band] + $y}] $half]
}

# internal nets share trunk columns where their spans allow, and each port has a column of its own

set trunk_span [dict create]
foreach stub $stubs {
    lassign $stub net band
    if {$net ni $trunked} {
        continue
    }
    lassign [track $band $net] layer ty half
    set y1 [expr {$ty - $half - $via2_lap}]
    set y2 [expr {$ty + $half + $via2_lap}]
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] low high
        set y1 [expr {min($y1, $low)}]
        set y2 [expr {max($y2, $high)}]
    }
    dict set trunk_span $net [list $y1 $y2]
}
set spans {}
dict for {net span} $trunk_span {
    if {$net ni $ports} {
        lappend spans [list $net {*}$span]
    }
}
set columns {}
set column_of [dict create]
foreach span [lsort -integer -index 1 $spans] {
    lassign $span net y1 y2
    set half [expr {$net in $wide_nets ? $wide_half : $trunk_half}]
    set c 0
    foreach column $columns {
        lassign $column end column_half
        if {$end + $trunk_gap <= $y1} {
            break
        }
        incr c
    }
    if {$c == [llength $columns]} {
        lappend columns [list $y2 $half]
    } else {
        lset columns $c [list $y2 [expr {max($half, $column_half)}]]
    }
    dict set column_of $net $c
}

# supply trunks run the full height, and a signal port's trunk runs on to the nearer edge for its pin
foreach net $ports {
    if {$net ni $port_columns} {
        lappend port_columns $net
    }
}
foreach net $port_columns {
    if {$net ni $ports} {
        continue
    }
    dict set column_of $net [llength $columns]
    if {$net in $supplies} {
        lappend columns [list 0 [expr {2 * $wide_half}]]
    } else {
        lappend columns [list 0 [expr {$net in $wide_nets ? $wide_half : $trunk_half}]]
    }
    if {$net in $supplies || ![dict exists $trunk_span $net]} {
        dict set trunk_span $net [list 0 $block_top]
    } else {
        lassign [dict get $trunk_span $net] y1 y2
        if {$y1 < $block_top - $y2} {
            dict set trunk_span $net [list 0 $y2]
        } else {
            dict set trunk_span $net [list $y1 $block_top]
        }
    }
}
set x [expr {$right_edge + $trunk_margin - $trunk_space}]
set column_x {}
foreach column $columns {
    set half [lindex $column 1]
    set x [expr {$x + $trunk_space + $half}]
    lappend column_x [list $x $half]
    set x [expr {$x + $half}]
}

proc trunk {net} {
    return [lindex $::column_x [dict get $::column_of $net]]
}

# top cell

cellname create $block
load $block
drc off

# rows and guard rings

for {set r 0} {$r < [llength $rows]} {incr r} {
    set plan [lindex $plans $r]
    set model [dict get $plan model]
    set y0 [lindex $row_y $r]
    set shift [lindex $shifts $r]
    foreach site [dict get $plan sites] place [dict get $plan places] {
        lassign $site name key flip
        set x [expr {$place + $shift}]
        set cell [dict get $cells $key]
        set origin_y [expr {$y0 - [dict get $cell dy1]}]
        box values 0 0 0 0
        if {$flip} {
            getcell [dict get $cell name] h child 0 0 parent $x $origin_y
        } else {
            getcell [dict get $cell name] child 0 0 parent $x $origin_y
        }
        set sign [expr {$flip ? -1 : 1}]
        set diff_top [expr {$origin_y + [dict get $cell dy2]}]
        if {$name eq "dummy"} {
            # gate, source and drain of a dummy tie to the ring
            set y1 [expr {$origin_y + [dict get $cell gy1]}]
            if {$flip} {
                paint_box m1 [expr {$x - [dict get $cell strip]}] $y1 \
                    [expr {$shift + [dict get $plan width] + $ring_tap}] $diff_top
            } else {
                paint_box m1 [expr {$shift - $ring_tap}] $y1 [expr {$x + [dict get $cell strip]}] $diff_top
            }
            continue
        }
        foreach column [dict get $cell columns] {
            set cx [expr {$x + $sign * $column}]
            set vy [expr {$diff_top - $via_lap - $via1_half}]
            paint_box m1 [expr {$cx - $via1_half}] [expr {$vy - $via1_half - $via_lap}] \
                [expr {$cx + $via1_half}] $diff_top
            via1 $cx $vy
        }

        # gate contacts below the diffusion joined on metal1
        set gx1 [expr {$x + $sign * [dict get $cell gx1]}]
        set gx2 [expr {$x + $sign * [dict get $cell gx2]}]
        paint_box m1 [expr {min($gx1, $gx2)}] [expr {$origin_y + [dict get $cell gy1]}] \
            [expr {max($gx1, $gx2)}] [expr {$origin_y + [dict get $cell gy2]}]
        if {[dict get $cell alternate]} {
            set px1 [expr {$x + $sign * [dict get $cell px1]}]
            set px2 [expr {$x + $sign * [dict get $cell px2]}]
            paint_box poly [expr {min($px1, $px2)}] [expr {$origin_y + [dict get $cell py1]}] \
                [expr {max($px1, $px2)}] [expr {$y0 - $poly_gap}]
            # the upper pads carry nothing, and each grows to the least metal1 area
            set columns [dict get $cell columns]
            for {set i 1} {$i < [dict get $cell nf]} {incr i 2} {
                set tx [expr {$x + $sign * ([lindex $columns $i] + [lindex $columns [expr {$i + 1}]]) / 2}]
                paint_box m1 [expr {$tx - $pad_half}] [expr {$origin_y + [dict get $cell ty1]}] \
                    [expr {$tx + $pad_half}] [expr {$origin_y + [dict get $cell ty2] + $pad_rise}]
            }
        }
        set gx [expr {$x + $sign * [dict get $cell gate]}]
        set pad_top [expr {$origin_y + [dict get $cell gy2]}]
        set vy [expr {$pad_top - $via_lap - $via1_half}]
        paint_box m1 [expr {$gx - $via1_half}] [expr {$vy - $via1_half - $via_lap}] \
            [expr {$gx + $via1_half}] $pad_top
        via1 $gx $vy
    }

    set ring $block\_ring$r
    set ring_y [expr {$y0 + [dict get $plan bottom] + [dict get $plan height] / 2}]
    cellname create $ring
    load $ring
    box values 0 0 0 0
    if {$model eq "nfet"} {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    # metal1 on the ring stops short of the corners, where the mcon rows would meet
    set ring_w [expr {[dict get $plan width] * $scale}]
    set ring_h [expr {[dict get $plan height] * $scale}]
    set cover_w [expr {100.0 * ($ring_w - 1.2) / ($ring_w - 0.17)}]
    set cover_h [expr {100.0 * ($ring_h - 1.2) / ($ring_h - 0.17)}]
    sky130::guard_ring $ring_w $ring_h [dict merge $sky130::ruleset $kind \
        [list viagb $cover_w viagt $cover_w viagl $cover_h viagr $cover_h full_metal 1]]
    # drop the boundary property that the ring procedure sets, since it would be written as a GDS boundary
    property FIXED_BBOX {}
    load $block
    box values 0 0 0 0
    getcell $ring child 0 0 parent [expr {$shift + [dict get $plan width] / 2}] $ring_y

    # spur from the ring to its supply trunk
    lassign [trunk [dict get {nfet vss pfet vdd} $model]] tx half
    paint_box m1 [expr {$shift + [dict get $plan width] - $ring_tap}] [expr {$ring_y - $spur_half}] \
        [expr {$tx + $half}] [expr {$ring_y + $spur_half}]
    paint_box via1 [expr {$tx - $half + $via_lap}] [expr {$ring_y - $via1_half}] \
        [expr {$tx + $half - $via_lap}] [expr {$ring_y + $via1_half}]
}

# capacitors

foreach place $cap_places {
    lassign $place name key x
    set cell [dict get $cells $key]
    set origin_y [expr {$cap_y - [dict get $cell plate_y1]}]
    box values 0 0 0 0
    getcell [dict get $cell name] child 0 0 parent $x $origin_y
    set v3 [expr {$cap_y + $via3_y}]
    set v2 [expr {$cap_y + $via2_y}]
    set tx [expr {$x + [dict get $cell top]}]
    paint_box m4 [expr {$tx - [u 0.2]}] [expr {$v3 - $via3_half - [u 0.005]}] \
        [expr {$tx + [u 0.2]}] [expr {$origin_y + [dict get $cell top_y1]}]
    box values [expr {$tx - $via3_half}] [expr {$v3 - $via3_half}] [expr {$tx + $via3_half}] [expr {$v3 + $via3_half}]
    sky130::via3_draw
    paint_box m3 [expr {$tx - [u 0.21]}] [expr {$v2 - $via2_half - $via2_lap}] \
        [expr {$tx + [u 0.21]}] [expr {$v3 + $via3_half}]
    via2 $tx $v2
    set bx [expr {$x + [dict get $cell bottom]}]
    paint_box m3 [expr {$bx - [u 0.21]}] [expr {$v2 - $via2_half - $via2_lap}] [expr {$bx + [u 0.21]}] $cap_y
    via2 $bx $v2
}

# stubs, tracks and trunks

set track_x [dict create]
foreach stub $stubs {
    lassign $stub net band x row fixed direction
    lassign [track $band $net] layer ty
    set start_y [expr {($row eq "cap" ? $cap_y : [lindex $row_y $row]) + $fixed}]
    if {$layer eq "m1"} {
        set lap [expr {$via1_half + $via_lap}]
        via1 $x $ty
    } else {
        set lap [expr {$via2_half + $via2_lap}]
        via2 $x $ty
    }
    if {$direction eq "up"} {
        paint_box m2 [expr {$x - $stub_half}] $start_y [expr {$x + $stub_half}] [expr {$ty + $lap}]
    } else {
        paint_box m2 [expr {$x - $stub_half}] [expr {$ty - $lap}] [expr {$x + $stub_half}] $start_y
    }
    dict lappend track_x "$band $net" $x
}
dict for {key xs} $track_x {
    lassign $key band net
    lassign [track $band $net] layer ty half
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
    if {$net in $trunked} {
        lassign [trunk $net] tx column_half
        set x2 [expr {$tx + $column_half + $track_end}]
        if {$layer eq "m1"} {
            paint_box via1 [expr {$tx - $column_half}] [expr {$ty - $half}] \
                [expr {$tx + $column_half}] [expr {$ty + $half}]
        } else {
            paint_box via2 [expr {$tx - $column_half}] [expr {$ty - $half + $m3_via_lap}] \
                [expr {$tx + $column_half}] [expr {$ty + $half - $m3_via_lap}]
        }
    }
    paint_box $layer $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}
dict for {net span} $trunk_span {
    lassign $span y1 y2
    lassign [trunk $net] tx half
    paint_box m2 [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
}

# ports on the trunks

set index 0
foreach net $ports {
    lassign [dict get $trunk_span $net] y1 y2
    lassign [trunk $net] tx half
    box values [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
    label $net c metal2
    port make [incr index]
    port use [expr {[dict exists $port_use $net] ? [dict get $port_use $net] : "signal"}]
    port class [expr {[dict exists $port_class $net] ? [dict get $port_class $net] : "input"}]
}

# output

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "%s: %.2f x %.2f um, %.0f um2" $block [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}] \
    [expr {($x2 - $x1) * ($y2 - $y1) * $scale * $scale}]]
file mkdir [file dirname $out_gds] [file dirname $out_lef]
gds write $out_gds
lef write $out_lef -pinonly
