drc off
cellname create ota
load ota

# HELPERS
proc area {x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc mcon {x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14} $level]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Vertical metal3 riser with a via2 landing at each end, stretched to reach if given
proc riser {x y1 y2 {reach {}}} {
    via 2 $x $y1
    via 2 $x $y2
    if {$reach eq ""} {
        set reach $y1
    }
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2, $reach)}] [expr {$x + 0.2}] [expr {max($y1, $y2, $reach)}]
}

proc pin {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

proc device {name parameters} {
    return [magic::gencell_makecell sky130::$name {*}$parameters]
}

# Extent of one layer in a generated cell, in um
proc extent {cell layer} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set scale [cif scale out]
    set bbox {}
    foreach value [select bbox] {
        lappend bbox [expr {$value*$scale}]
    }
    select clear
    load ota
    return $bbox
}

# Diffusion, contact columns and gate-contact rows of a generated device. The
# generator centres the whole cell, so the diffusion moves off the origin when only
# one gate contact is drawn.
proc geometry {cell diffusion l nf} {
    lassign [extent $cell $diffusion] x0 y0 x1 y1
    lassign [extent $cell locali] lx0 ly0 lx1 ly1
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x0 + 0.145 + $k*$pitch}]
    }
    return [dict create cell $cell centre [expr {($y0 + $y1)/2}] half [expr {($y1 - $y0)/2}] \
        columns $columns pitch $pitch top [expr {$ly1 - $y1}] bottom [expr {$y0 - $ly0}]]
}

# Place a device with its diffusion centred on (x, y)
proc place {device name x y} {
    set origin [expr {$y - [dict get $device centre]}]
    box values 0 0 0 0
    getcell [dict get $device cell] child 0 0 parent ${x}um ${origin}um
    identify $name
}

proc column {device k x} {
    return [expr {$x + [lindex [dict get $device columns] $k]}]
}

proc gate {device k x} {
    return [expr {[column $device $k $x] + [dict get $device pitch]/2}]
}

# Gate-contact row (li) above or below a device placed at y
proc pad {device side y} {
    set half [dict get $device half]
    if {$side eq "top"} {
        set outer [expr {$y + $half + [dict get $device top]}]
        return [list [expr {$outer - 0.17}] $outer]
    }
    set outer [expr {$y - $half - [dict get $device bottom]}]
    return [list $outer [expr {$outer + 0.17}]]
}

# Metal1 source or drain strip of column k, stretched to y
proc strip {device k x y_device y} {
    set cx [column $device $k $x]
    set half [dict get $device half]
    rect m1 [expr {$cx - 0.115}] [expr {$y_device - $half + 0.1}] [expr {$cx + 0.115}] $y
}

# DEVICE CELLS
# Input pairs and NMOS tail get bare li gate contacts. Each finger then reaches its
# own gate line through an mcon drawn here.
set npair [geometry [device sky130_fd_pr__nfet_01v8 {w 8.33 l 2 nf 2 guard 0 topc 1 botc 1 viagate 0}] ndiff 2 2]
set ndummy [geometry [device sky130_fd_pr__nfet_01v8 {w 8.33 l 2 nf 1 guard 0 topc 1 botc 0}] ndiff 2 1]
set ncasc [geometry [device sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2 guard 0 topc 0 botc 1}] ndiff 1 2]
set ntail_low [geometry [device sky130_fd_pr__nfet_01v8 {w 2 l 4 nf 8 guard 0 topc 1 botc 0 viagate 0}] ndiff 4 8]
set ntail_high [geometry [device sky130_fd_pr__nfet_01v8 {w 2 l 4 nf 8 guard 0 topc 0 botc 1 viagate 0}] ndiff 4 8]
set ppair [geometry [device sky130_fd_pr__pfet_01v8_lvt {w 8.33 l 2 nf 2 guard 0 topc 1 botc 1 viagate 0}] pdiff 2 2]
set pdummy [geometry [device sky130_fd_pr__pfet_01v8_lvt {w 8.33 l 2 nf 1 guard 0 topc 1 botc 0}] pdiff 2 1]
set pcasc [geometry [device sky130_fd_pr__pfet_01v8_lvt {w 5 l 1 nf 2 guard 0 topc 1 botc 0}] pdiff 1 2]
set ptail_low [geometry [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 4 nf 6 guard 0 topc 1 botc 0}] pdiff 4 6]
set ptail_high [geometry [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 4 nf 6 guard 0 topc 0 botc 1}] pdiff 4 6]

# FLOORPLAN
# Rows are given by their diffusion centres. Side a (an, ap, outn) is on the left
# and side b is its mirror image.
set x_ring 19.4
set y_nring 0.0
set y_ntail 2.0
set y_npair 11.1
set y_ncasc 19.055
set y_nring_top 22.5
set y_pring 24.1
set y_pcasc 27.52
set y_ppair 35.6
set y_ptail 41.7
set y_pring_top 46.8

set x_casc 6.0
set x_riser 9.0
set unit_pitch 5.2
set x_dummy 17.055
set y_drain 2.45 ;# drain lines above and below the source line
set pad_gap 0.4 ;# li gate contacts of facing tail rows, for poly spacing

# BODY TAPS
area -$x_ring $y_nring $x_ring $y_nring_top
sky130::subconn_guard_draw
area -$x_ring $y_pring $x_ring $y_pring_top
sky130::nwell_draw

# SUPPLY RAILS
# The taps are strapped on metal1 along the outer sides only. The inner sides stay
# bare li, where the outputs cross on metal1.
set inner [expr {$x_ring - 0.5}]
mcon -$inner [expr {$y_nring - 0.085}] $inner [expr {$y_nring + 0.085}]
mcon -$inner [expr {$y_pring_top - 0.085}] $inner [expr {$y_pring_top + 0.085}]
rect m1 [expr {-$x_ring - 0.2}] [expr {$y_nring - 0.3}] [expr {$x_ring + 0.2}] [expr {$y_nring + 0.3}]
rect m1 [expr {-$x_ring - 0.2}] [expr {$y_pring_top - 0.3}] [expr {$x_ring + 0.2}] [expr {$y_pring_top + 0.3}]
foreach side {-1 1} {
    set x [expr {$side*$x_ring}]
    mcon [expr {$x - 0.085}] [expr {$y_nring + 0.5}] [expr {$x + 0.085}] [expr {$y_nring_top - 0.5}]
    mcon [expr {$x - 0.085}] [expr {$y_pring + 0.5}] [expr {$x + 0.085}] [expr {$y_pring_top - 0.5}]
    rect m1 [expr {$x - 0.2}] $y_nring [expr {$x + 0.2}] [expr {$y_nring_top - 0.4}]
    rect m1 [expr {$x - 0.2}] [expr {$y_pring + 0.4}] [expr {$x + 0.2}] $y_pring_top
}

# INPUT PAIRS
# Units of two fingers with a shared source run a b | b a | a b ... across the row,
# so each side has six fingers about the same centroid. Each unit's outer columns
# are the drains of its own fingers.
proc pair {device prefix y gate_a gate_b row} {
    global unit_pitch y_drain
    set drains_a {}
    set drains_b {}
    set sources {}
    set gates_a {}
    set gates_b {}
    for {set unit 0} {$unit < 6} {incr unit} {
        set x [expr {($unit - 2.5)*$unit_pitch}]
        place $device ${prefix}$unit $x $y
        set left [column $device 0 $x]
        set right [column $device 2 $x]
        lappend sources [column $device 1 $x]
        if {$unit % 2 == 0} {
            lappend drains_a $left
            lappend drains_b $right
            lappend gates_a [gate $device 0 $x]
            lappend gates_b [gate $device 1 $x]
        } else {
            lappend drains_b $left
            lappend drains_a $right
            lappend gates_b [gate $device 0 $x]
            lappend gates_a [gate $device 1 $x]
        }
    }

    # Gate lines, side a on the gate_a row and side b on the gate_b row
    foreach gates [list $gates_a $gates_b] side [list $gate_a $gate_b] {
        lassign [pad $device $side $y] low high
        foreach x $gates {
            mcon [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
        }
        set first [expr {[lindex [lsort -real $gates] 0] - 0.56}]
        set last [expr {[lindex [lsort -real $gates] end] + 0.56}]
        if {$side eq "top"} {
            rect m1 $first [expr {$low - 0.03}] $last [expr {$high + 0.06}]
        } else {
            rect m1 $first [expr {$low - 0.06}] $last [expr {$high + 0.03}]
        }
    }

    # Drain and source lines across the row
    line $drains_a [expr {$y - $y_drain}] $row
    line $sources $y $row
    line $drains_b [expr {$y + $y_drain}] $row
}

# Source and drain lines on metal2, across the columns or across a given span
proc line {columns y {span {}}} {
    foreach x $columns {
        via 1 $x $y
    }
    if {$span eq ""} {
        set span [list [lindex [lsort -real $columns] 0] [lindex [lsort -real $columns] end]]
    }
    rect m2 [expr {[lindex $span 0] - 0.2}] [expr {$y - 0.25}] [expr {[lindex $span 1] + 0.2}] [expr {$y + 0.25}]
}

# Dummy finger with gate, source and drain on the rail of its row
proc dummy {device name x y rail_x} {
    place $device $name $x $y
    set left [column $device 0 $x]
    set right [column $device 1 $x]
    lassign [pad $device top $y] low high
    strip $device 0 $x $y $high
    strip $device 1 $x $y $high
    rect m1 [expr {$left - 0.115}] [expr {$low - 0.03}] [expr {$right + 0.115}] [expr {$high + 0.03}]
    rect m1 [expr {$x < 0 ? $left : $right}] [expr {$y - 0.25}] $rail_x [expr {$y + 0.25}]
}

# Side a has the outermost drains, so every line spans the whole row to keep the
# two drain lines equal.
set row_end [column $npair 2 [expr {2.5*$unit_pitch}]]
set row [list -$row_end $row_end]

pair $npair xn $y_npair top bottom $row
set an_line [lindex [pad $npair top $y_npair] 0]
set bn_line [lindex [pad $npair bottom $y_npair] 0]

pair $ppair xp $y_ppair bottom top $row
set ap_line [lindex [pad $ppair bottom $y_ppair] 0]
set bp_line [lindex [pad $ppair top $y_ppair] 0]

foreach side {-1 1} {
    dummy $ndummy xnd[expr {$side + 1}] [expr {$side*$x_dummy}] $y_npair [expr {$side*$x_ring}]
    dummy $pdummy xpd[expr {$side + 1}] [expr {$side*$x_dummy}] $y_ppair [expr {$side*$x_ring}]
}

# CASCODES
# Two fingers each, sources outside and the output on the shared middle column.
# Both risers of a row cross all three of its lines, so the sides carry equal metal3.
set n_far [expr {$y_npair - $y_drain}]
set p_far [expr {$y_ppair + $y_drain}]
foreach side {-1 1} name {a b} {
    set x [expr {$side*$x_casc}]
    place $ncasc xnc$name $x $y_ncasc
    place $pcasc xpc$name $x $y_pcasc

    # Sources to the pair drains
    foreach device [list $ncasc $pcasc] y [list $y_ncasc $y_pcasc] {
        via 1 [column $device 0 $x] $y
        via 1 [column $device 2 $x] $y
        rect m2 [expr {$side*($x_riser + 0.2)}] [expr {$y - 0.25}] [expr {$x - 1.47*$side}] [expr {$y + 0.25}]
    }
    riser [expr {$side*$x_riser}] [expr {$y_npair + $side*$y_drain}] $y_ncasc $n_far
    riser [expr {$side*$x_riser}] [expr {$y_ppair + $side*$y_drain}] $y_pcasc $p_far

    # Output straight up from drain to drain
    rect m1 [expr {$x - 0.115}] [expr {$y_ncasc + [dict get $ncasc half] - 0.1}] [expr {$x + 0.115}] [expr {$y_pcasc - [dict get $pcasc half] + 0.1}]
}

# Cascode gate lines join both sides
lassign [pad $ncasc bottom $y_ncasc] low high
rect m1 [expr {-$x_casc - 1.125}] [expr {$low - 0.03}] [expr {$x_casc + 1.125}] [expr {$high + 0.03}]
set ncas_line $low
lassign [pad $pcasc top $y_pcasc] low high
rect m1 [expr {-$x_casc - 1.125}] [expr {$low - 0.03}] [expr {$x_casc + 1.125}] [expr {$high + 0.03}]
set pcas_line $low

# NMOS TAIL
# Two rows of eight unit fingers with shared diffusion, the outer fingers of each row
# as dummies on vssa. The gate contacts of the rows face each other. The three ncmfb
# fingers sit among nbias fingers in the lower row, and the lower nbias fingers reach
# the upper row's gate line through li stubs that pass under the ncmfb line.
set ncmfb_fingers {2 4 5}
place $ntail_low xtn0 0 $y_ntail
lassign [pad $ntail_low top $y_ntail] low high
set ncmfb_line $low
set y_ntail_high [expr {$high + $pad_gap + [dict get $ntail_high bottom] + [dict get $ntail_high half]}]
place $ntail_high xtn1 0 $y_ntail_high
lassign [pad $ntail_high bottom $y_ntail_high] upper_low upper_high
set nbias_line $upper_low

# Sources and drains
set tn_columns {}
set vssa_columns {}
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2 == 0 && $k > 0 && $k < 8} {
        lappend tn_columns [column $ntail_low $k 0]
    } else {
        lappend vssa_columns [column $ntail_low $k 0]
        strip $ntail_low $k 0 $y_ntail [expr {$y_nring + 0.2}]
    }
}
line $tn_columns $y_ntail
set y_tn_high [expr {$y_ntail_high - 0.45}]
line $tn_columns $y_tn_high
line $vssa_columns [expr {$y_ntail_high + 0.45}]

# Gates
for {set k 1} {$k <= 6} {incr k} {
    set x [gate $ntail_low $k 0]
    mcon [expr {$x - 1.0}] $upper_low [expr {$x + 1.0}] $upper_high
    if {$k in $ncmfb_fingers} {
        mcon [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
    } else {
        rect li [expr {$x - 0.3}] $low [expr {$x + 0.3}] $upper_high
    }
}
set first [lindex $ncmfb_fingers 0]
set last [lindex $ncmfb_fingers end]
rect m1 [expr {[gate $ntail_low $first 0] - 1.06}] [expr {$low - 0.03}] [expr {[gate $ntail_low $last 0] + 1.06}] [expr {$high + 0.06}]
rect m1 [expr {[gate $ntail_low 1 0] - 1.06}] [expr {$upper_low - 0.06}] [expr {[gate $ntail_low 6 0] + 1.06}] [expr {$upper_high + 0.03}]

# Dummy gates of both rows tied to the outer columns
foreach k {0 7} outer {0 8} {
    set x [gate $ntail_low $k 0]
    set cx [column $ntail_low $outer 0]
    mcon [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
    mcon [expr {$x - 1.0}] $upper_low [expr {$x + 1.0}] $upper_high
    rect m1 [expr {$cx + ($outer == 0 ? -0.115 : 0.115)}] [expr {$low - 0.03}] [expr {$x + ($outer == 0 ? 1.06 : -1.06)}] [expr {$upper_high + 0.03}]
    strip $ntail_low $outer 0 $y_ntail $high
    rect m1 [expr {$cx - 0.115}] $upper_low [expr {$cx + 0.115}] [expr {$y_ntail_high - [dict get $ntail_high half] + 0.1}]
}
# Tail risers run over a gate, clear of the via1 on the centre column
set x_tail_riser [gate $ntail_low 4 0]
riser $x_tail_riser $y_ntail $y_npair
via 2 $x_tail_riser $y_tn_high

# PMOS TAIL
# Two rows of six unit fingers whose gate contacts face each other under one pbias
# plate. The lower row reaches vdda through a metal2 line to the sides of the ring.
place $ptail_low xtp0 0 $y_ptail
lassign [pad $ptail_low top $y_ptail] low high
set y_ptail_high [expr {$high + $pad_gap + [dict get $ptail_high bottom] + [dict get $ptail_high half]}]
place $ptail_high xtp1 0 $y_ptail_high
set tp_columns {}
set vdda_columns {}
for {set k 0} {$k <= 6} {incr k} {
    if {$k % 2 == 1} {
        lappend tp_columns [column $ptail_low $k 0]
    } else {
        lappend vdda_columns [column $ptail_low $k 0]
        strip $ptail_high $k 0 $y_ptail_high [expr {$y_pring_top - 0.2}]
    }
}
set y_tp_low [expr {$y_ptail - 0.45}]
line $tp_columns $y_tp_low
line $vdda_columns [expr {$y_ptail + 0.45}] [list -$x_ring $x_ring]
foreach side {-1 1} {
    via 1 [expr {$side*$x_ring}] [expr {$y_ptail + 0.45}]
}
line $tp_columns $y_ptail_high
lassign [pad $ptail_high bottom $y_ptail_high] upper_low upper_high
rect m1 [expr {[gate $ptail_low 0 0] - 1.98}] [expr {$low - 0.03}] [expr {[gate $ptail_low 5 0] + 1.98}] [expr {$upper_high + 0.03}]
set pbias_line $low
riser $x_tail_riser $y_ppair $y_ptail_high
via 2 $x_tail_riser $y_tp_low

# PORTS
# Labels follow the order of the schematic's ports.
pin an m1 0 [expr {$an_line + 0.1}]
pin ap m1 0 [expr {$ap_line + 0.1}]
pin bn m1 0 [expr {$bn_line + 0.1}]
pin bp m1 0 [expr {$bp_line + 0.1}]
pin outp m1 $x_casc [expr {($y_nring_top + $y_pring)/2}]
pin outn m1 -$x_casc [expr {($y_nring_top + $y_pring)/2}]
pin ncmfb m1 [gate $ntail_low 4 0] [expr {$ncmfb_line + 0.1}]
pin nbias m1 0 [expr {$nbias_line + 0.1}]
pin pbias m1 0 [expr {$pbias_line + 0.1}]
pin ncas m1 0 [expr {$ncas_line + 0.1}]
pin pcas m1 0 [expr {$pcas_line + 0.1}]
pin vdda m1 0 $y_pring_top
pin vssa m1 0 $y_nring

# OUTPUT
select top cell
gds write ota.gds
quit -noprompt
