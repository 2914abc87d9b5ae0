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

# Via1 onto strip k of a device, at height y
proc tap {x nf l k y} {
    set sx [strip $x $nf $l $k]
    rect via1 [expr {$sx - 0.1}] [expr {$y - 0.25}] [expr {$sx + 0.1}] [expr {$y + 0.25}]
    rect metal2 [expr {$sx - 0.15}] [expr {$y - 0.25}] [expr {$sx + 0.15}] [expr {$y + 0.25}]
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

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name index $index
}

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
