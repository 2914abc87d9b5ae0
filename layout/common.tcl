# ============================================================================
# common.tcl  Placement and wiring helpers of the drawn cells
# ============================================================================
# Coordinates are in um. A device is placed with its generator's origin at
# (x, y) and keeps the schematic's instance name.

units microns
snap internal

proc device {name generator x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    return $cell
}

# A drawn cell of the project, read from its .mag in the run folder
# Every cell below it is read at once, because writeall would otherwise
# rewrite the ones not read yet at half their scale.
proc instance {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select top cell
    expand
}

# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------
# A MOS cell of the kit's generator has nf + 1 source/drain strips of
# Metal1 at a pitch of l + 0.38 um, the drain strip first, and its gate
# contact 0.125 um outside the diffusion's half width.

proc strip {x nf l k} {
    set pitch [expr {$l + 0.38}]
    return [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]
}

# Centre of the top gate contact of a device centred at y
proc gate {y w} {
    expr {$y + $w / 2.0 + 0.125}
}

# Via1 onto strip k of a device, at height y
proc tap {x nf l k y} {
    set sx [strip $x $nf $l $k]
    rect via1 [expr {$sx - 0.1}] [expr {$y - 0.25}] [expr {$sx + 0.1}] [expr {$y + 0.25}]
    rect metal2 [expr {$sx - 0.15}] [expr {$y - 0.25}] [expr {$sx + 0.15}] [expr {$y + 0.25}]
}

# ----------------------------------------------------------------------------
# Devices placed by their channel
# ----------------------------------------------------------------------------
# With the gate contact on top only, the generator centres the channel
# 0.095 um below its origin, so these devices are placed by the centre of
# their channel and keep their shape for the helpers below.

proc mos {name generator x y nf w l} {
    set ::shape($name) [list $x $y $nf $w $l]
    device $name $generator $x [expr {$y + 0.095}] w $w l $l nf $nf \
        conn_gates 1 botc 0 viagate 0
}

# Strip centres of one device: drains, sources or all
proc strips {name which} {
    lassign $::shape($name) x y nf w l
    set first [expr {$which eq "sources" ? 1 : 0}]
    set step  [expr {$which eq "all" ? 1 : 2}]
    set list {}
    for {set k $first} {$k <= $nf} {incr k $step} {
        lappend list [strip $x $nf $l $k]
    }
    return $list
}

proc edge {name side} {
    lassign $::shape($name) x y nf w l
    expr {$side eq "left" ? [strip $x $nf $l 0] - 0.15 : [strip $x $nf $l $nf] + 0.15}
}

proc bar {name} {
    lassign $::shape($name) x y nf w l
    list [expr {$y + $w / 2.0 + 0.14}] [expr {$y + $w / 2.0 + 0.30}]
}

# Via pad above a gate bar at x, up to metal b, returns the pad centre
proc gate_via {name x b} {
    lassign [bar $name] y1 y2
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$y2 + 0.5}]
    vias 1 $b $x [expr {$y2 + 0.25}]
    expr {$y2 + 0.25}
}

# Gate bars of neighbouring devices joined in metal1
proc gates {first last} {
    lassign [bar $first] y1 y2
    rect metal1 [lindex [strips $first all] 0] $y1 [lindex [strips $last all] end] $y2
}

# Metal1 from the chosen strips down to a tie or rail at height y
proc drop {name which y} {
    lassign $::shape($name) x0 y0 nf w l
    foreach x [strips $name $which] {
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y0 - $w / 2.0 + 0.2}]
    }
}

# Gate joined to the outer strip on one side, as for a dummy or a diode
proc tie_gate {name side} {
    lassign $::shape($name) x y nf w l
    lassign [bar $name] y1 y2
    set outer [edge $name $side]
    if {$side eq "left"} {
        rect metal1 [expr {$outer - 0.4}] $y [expr {$outer + 0.3}] $y2
    } else {
        rect metal1 [expr {$outer - 0.3}] $y [expr {$outer + 0.4}] $y2
    }
}

# ----------------------------------------------------------------------------
# Shapes and wiring
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Wire of width w from (x1, y1) to (x2, y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Via stack centred at (x, y) from metal a to metal b
# TopVia1 gets a 2 um cut area and TopMetal1 0.5 um around it (TV1.d)
proc stack {a b x y {size 0.5}} {
    for {set n $a} {$n < $b} {incr n} {
        set h [expr {($n == 5 ? max($size, 2.0) : $size) / 2.0}]
        rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    if {$b == 6} {
        set h [expr {max($size, 2.0) / 2.0 + 0.5}]
        rect metal6 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# The same with a 0.5 um pad on every metal, pads first
proc vias {a b x y} {
    for {set n $a} {$n <= $b} {incr n} {
        rect metal$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    stack $a $b $x $y 0.3
}

# Via array from metal a to metal b centred at (x, y), with a pad on every
# metal 0.1 um beyond the cuts. A cut area of 0.62 um gives 2 cuts a side.
proc cuts {a b x y {w 0.62} {h 0.62}} {
    set hx [expr {$w / 2.0}]
    set hy [expr {$h / 2.0}]
    for {set n $a} {$n <= $b} {incr n} {
        rect metal$n [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    }
    for {set n $a} {$n < $b} {incr n} {
        rect via$n [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# Metal3 strap at height y, with a via2 on the chosen strips of each device
proc strap {y devices which {left {}} {right {}} {height 1.0}} {
    set h [expr {$height / 2.0}]
    set xs {}
    foreach name $devices {
        foreach x [strips $name $which] {
            lappend xs $x
            rect via2 [expr {$x - 0.1}] [expr {$y - $h + 0.2}] [expr {$x + 0.1}] [expr {$y + $h - 0.2}]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$left ne {}}  { set x1 [expr {min($x1, $left)}] }
    if {$right ne {}} { set x2 [expr {max($x2, $right)}] }
    rect metal3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Substrate tie strip: contacts kept 0.15 um inside the p+ diffusion
proc tie {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

# N-well tie strip, likewise
proc ntie {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Ring of tie strips (tie or ntie) 0.6 um wide inside the outline
proc ring {kind x1 y1 x2 y2} {
    $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
    $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# N-well reaching 0.4 um past its tie ring
proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    ring ntie $x1 $y1 $x2 $y2
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name index $index
}

# No-fill areas of a cell, drawn in a child cell of their own
# Magic's fillblock type is written as 160/0, which the kit's filler keeps
# every metal fill out of. The per-layer blockage types (x/23) are not used
# for metal, because Magic's extraction takes them as shields and hid 21 fF
# of INN's 32 fF. The kit's start-up locks the type, and a locked type is not
# painted and gives no message, so it is unlocked first.
proc nofill {cell areas} {
    set child ${cell}_nofill
    file delete -force $child.mag
    cellname create $child
    load $child
    tech unlock fillblock
    foreach area $areas {
        rect fillblock {*}$area
    }
    load $cell
    box values 0 0 0 0
    getcell $child child 0 0 parent 0um 0um
    identify nofill
}

# ----------------------------------------------------------------------------
# Cell start and finish
# ----------------------------------------------------------------------------

# A stale .mag of the cell would be read back and every device placed twice
proc start {cell} {
    file delete -force $cell.mag
    cellname create $cell
    load $cell
}

proc finish {cell} {
    load $cell
    select top cell
    writeall force
    gds write $cell.gds
}
