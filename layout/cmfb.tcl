drc off
cellname create cmfb
load cmfb

# HELPERS
# Every helper draws on the p side (x < 0) and, with mirror set, its copy on the n side.
proc area {x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
}

proc rect {layer x1 y1 x2 y2 {mirror 1}} {
    area $x1 $y1 $x2 $y2
    paint $layer
    if {$mirror} {
        area [expr {-$x1}] $y1 [expr {-$x2}] $y2
        paint $layer
    }
}

proc via {level x y {mirror 1}} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    foreach side [expr {$mirror ? {1 -1} : {1}}] {
        area [expr {$side*$x - $half}] [expr {$y - $half}] [expr {$side*$x + $half}] [expr {$y + $half}]
        sky130::via${level}_draw
    }
}

# Stack from metal1 up to metal3, or to metal4 with top set to 4. A metal3 pad
# passed through on the way to metal4 is widened to its minimum area.
proc stack {x y top {mirror 1}} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y $mirror
    }
    if {$top == 4} {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}] $mirror
    }
}

proc device {name parameters} {
    box 0 0 0 0
    magic::gencell sky130::$name probe_$name {*}$parameters
    set cell [instance list celldef probe_$name]
    select cell probe_$name
    delete
    return $cell
}

proc place {cell name x y {orient 0}} {
    set ref [list child 0 0 parent ${x}um ${y}um]
    if {$orient eq "0"} {
        getcell $cell {*}$ref
    } else {
        getcell $cell $orient {*}$ref
    }
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# DEVICE CELLS
# NMOS gates are contacted on top and PMOS gates at the bottom, so both face the
# channel between the rows. The guard-ring rails carry vssa and vdda.
set nmos [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100}]
set pmos [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100}]
set c1 [device sky130_fd_pr__cap_mim_m3_1 {w 6.92 l 6.92}]
set c2 [device sky130_fd_pr__cap_mim_m3_1 {w 4.85 l 4.85}]

# FLOORPLAN
# Columns sit 1.58 um apart, so neighbouring guard rings share one side. Column k
# of the p side is at x = -(0.79 + 1.58 k), and the n side is its mirror image.
set pitch 1.58
set y_nmos 0.0
set y_pmos 6.6
set y_low 1.2
set y_high 5.6
set y_c1 12.0
set y_c2 -4.3
set x_c1 5.0
set x_c2 4.0

# Switches from the centre outwards, by schematic name and clock. Their inner and
# outer lines carry ncmfb and topp, topp and nbias, outp and botp, botp and vcm.
set columns {
    s1 top ph1
    s2 top ph2
    s1 out ph1
    s2 ref ph2
}
set tracks {ph1 1.9 ph2 2.5 vcm 3.1 nbias 3.7 ph2b 4.3 ph1b 4.9}

# SWITCHES
set k 0
foreach {group role phase} $columns {
    set x [expr {-(0.79 + $pitch*$k)}]
    set column($k) $x
    place $nmos x${group}p_${role}_n $x $y_nmos h
    place $pmos x${group}p_${role}_p $x $y_pmos h
    place $nmos x${group}n_${role}_n [expr {-$x}] $y_nmos
    place $pmos x${group}n_${role}_p [expr {-$x}] $y_pmos

    # Source and drain lines, joined from the NMOS to the PMOS
    foreach side {-1 1} {
        set line [expr {$x + 0.45*$side}]
        rect m1 [expr {$line - 0.085}] [expr {$y_nmos - 0.365}] [expr {$line + 0.085}] [expr {$y_pmos + 0.39}]
        rect m1 $line [expr {$y_nmos - 0.365}] [expr {$x + 0.105*$side}] [expr {$y_nmos + 0.055}]
        rect m1 $line [expr {$y_pmos - 0.03}] [expr {$x + 0.105*$side}] [expr {$y_pmos + 0.39}]
    }

    # Gates down and up to their clock tracks
    set y_on [dict get $tracks $phase]
    set y_off [dict get $tracks ${phase}b]
    rect m1 [expr {$x - 0.085}] [expr {$y_nmos + 0.3}] [expr {$x + 0.085}] $y_on
    via 1 $x $y_on
    rect m1 [expr {$x - 0.085}] $y_off [expr {$x + 0.085}] [expr {$y_pmos - 0.3}]
    via 1 $x $y_off
    incr k
}

# CLOCK, VCM AND NBIAS TRACKS
set x_end [expr {$column(3) - 0.6}]
foreach {net y} $tracks {
    rect m2 $x_end [expr {$y - 0.1}] [expr {-$x_end}] [expr {$y + 0.1}] 0
}
via 1 [expr {$column(1) - 0.45}] [dict get $tracks nbias]
via 1 [expr {$column(3) - 0.45}] [dict get $tracks vcm]

# SUPPLY RAILS
rect m1 $x_end [expr {$y_nmos - 0.955}] [expr {-$x_end}] [expr {$y_nmos - 0.725}] 0
rect m1 $x_end [expr {$y_pmos + 0.75}] [expr {-$x_end}] [expr {$y_pmos + 0.98}] 0

# SENSING CAPACITORS
# Top plates face the centre, where one short metal4 bridge joins them to ncmfb.
place $c1 xc1p [expr {-$x_c1}] $y_c1 h
place $c1 xc1n $x_c1 $y_c1

# SWITCHED CAPACITORS
place $c2 xc2p [expr {-$x_c2}] $y_c2 h
place $c2 xc2n $x_c2 $y_c2

# NCMFB
set x_ncmfb [expr {$column(0) + 0.45}]
rect m1 $x_ncmfb [expr {$y_high - 0.13}] [expr {-$x_ncmfb}] [expr {$y_high + 0.13}] 0
stack 0 $y_high 4 0
rect m4 -0.2 $y_high 0.2 [expr {$y_c1 - 2.6}] 0
rect m4 -1.2 [expr {$y_c1 - 3.1}] 1.2 [expr {$y_c1 - 2.6}] 0

# OUTPUTS TO C1 BOTTOM PLATES
set x_out [expr {$column(2) + 0.45}]
stack $x_out $y_high 3
rect m3 [expr {$x_out - 0.15}] $y_high [expr {$x_out + 0.15}] [expr {$y_c1 - 3.2}]

# C2 TOP PLATES
set x_top [expr {($column(0) + $column(1))/2}]
rect m1 [expr {$column(0) - 0.45}] [expr {$y_low - 0.13}] [expr {$column(1) + 0.45}] [expr {$y_low + 0.13}]
stack $x_top $y_low 4
rect m4 [expr {$x_top - 0.2}] $y_low [expr {$x_top + 0.2}] [expr {$y_c2 + 1.8}]

# C2 BOTTOM PLATES
set x_bot [expr {($column(2) + $column(3))/2}]
rect m1 [expr {$column(2) - 0.45}] [expr {$y_low - 0.13}] [expr {$column(3) + 0.45}] [expr {$y_low + 0.13}]
stack $x_bot $y_low 3
rect m3 [expr {$x_bot - 0.15}] $y_low [expr {$x_bot + 0.15}] [expr {$y_c2 + 2.3}]

# PORTS
# Labels follow the order of the schematic's ports.
pin outp m3 [expr {$x_out - 0.15}] 7.6 [expr {$x_out + 0.15}] 7.9
pin outn m3 [expr {-$x_out - 0.15}] 7.6 [expr {-$x_out + 0.15}] 7.9
pin ncmfb m4 -0.2 7.6 0.2 7.9
foreach net {vcm nbias ph1 ph1b ph2 ph2b} {
    set y [dict get $tracks $net]
    pin $net m2 $x_end [expr {$y - 0.1}] [expr {$x_end + 0.3}] [expr {$y + 0.1}]
}
pin vdda m1 $x_end [expr {$y_pmos + 0.75}] [expr {$x_end + 0.3}] [expr {$y_pmos + 0.98}]
pin vssa m1 $x_end [expr {$y_nmos - 0.955}] [expr {$x_end + 0.3}] [expr {$y_nmos - 0.725}]

# OUTPUT
select top cell
gds write cmfb.gds
quit -noprompt
