# Shared drawing procedures for the lofty-pulse Magic scripts

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Kit device generator centred on a point, turned clockwise by turn degrees; returns the
# instance box in um
proc place {generator name x y params {turn 0}} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$params
    select cell $name
    if {$turn != 0} {
        clockwise $turn
    }
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$y - ($y1 - $y0) / 2.0}]]
    select cell $name
    return [box values]
}

# Read through the tool's reader, which refuses a missing, zero, negative or garbled size
proc sizes_of {cell} {
    if {[info commands ::lofty::sizes::load] eq ""} {source tool/sizes.tcl}
    set sizes [::lofty::sizes::load design/lfc.sizes.tcl]
    if {![dict exists $sizes $cell]} {error "design/lfc.sizes.tcl has no cell $cell"}
    return [dict get $sizes $cell]
}

proc port_label {name layer x0 y0 x1 y1 {class inout}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    select area label
    port make
    port class $class
    port use signal
}

# Closed p+ tap ring with contacts all round, Metal1 on top
proc tap_ring {x0 y0 x1 y1 {width 0.6}} {
    set cut 0.3
    set half [expr {$width / 2.0}]
    foreach {ax0 ay0 ax1 ay1} [list \
            $x0 $y0 $x1 [expr {$y0 + $width}] \
            $x0 [expr {$y1 - $width}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $width}] $y1 \
            [expr {$x1 - $width}] $y0 $x1 $y1] {
        rect psd $ax0 $ay0 $ax1 $ay1
        rect metal1 $ax0 $ay0 $ax1 $ay1
    }
    set in [expr {$half - $cut / 2.0}]
    set cx0 [expr {$x0 + $in}]
    set cy0 [expr {$y0 + $in}]
    set cx1 [expr {$x1 - $in}]
    set cy1 [expr {$y1 - $in}]
    rect psc $cx0 $cy0 $cx1 [expr {$cy0 + $cut}]
    rect psc $cx0 [expr {$cy1 - $cut}] $cx1 $cy1
    rect psc $cx0 $cy0 [expr {$cx0 + $cut}] $cy1
    rect psc [expr {$cx1 - $cut}] $cy0 $cx1 $cy1
}

# Via stack from Metal2 up to TopMetal1 (or a lower top)
proc via_stack {x0 y0 x1 y1 from to} {
    set vias {via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x0 $y0 $x1 $y1
    }
}
