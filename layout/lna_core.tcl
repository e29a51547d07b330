# elavo core layout
#
# Run from the project's root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl
# after layout/devices.py has written the kit's device cells. Writes
# build/layout/lna_core.gds, build/layout/straps.tsv and build/layout/pins.tsv.
#
# Coordinates are in um. Every npn13G2 keeps the kit cell's orientation, so
# its collector bar is on top, its base bar below and its emitter on Metal2.
# Decoupling caps have their top plate (TopMetal1) on ground, so every other
# net reaches its plate (Metal5) from below or from the side.
# Metal5 plates of different nets keep 0.6 um apart wherever they run side
# by side for more than 10 um (the kit's rule Mn.f), and every Metal5 shape
# keeps 0.24 um from a line wider than 0.39 um over a run of more than 1 um
# (Mn.e).

set devices build/layout/devices
set straps {}
set pins {}
set kit {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4
         metal5 Metal5 metal6 TopMetal1}

gds readonly true
gds rescale false
foreach file [lsort [glob $devices/*.gds]] {
    gds read $file
}
# start from an empty cell, never from a saved one
cellname delete lna_core
load lna_core -force

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# count the vias that fit a box: size, space and border of each cut
proc cuts {layer x1 y1 x2 y2} {
    array set rule {via1 {0.19 0.22 0.06} via2 {0.19 0.22 0.06} via3 {0.19 0.22 0.06}
                    via4 {0.19 0.22 0.06} via5 {0.42 0.42 0.1}}
    lassign $rule($layer) size space border
    set nx [expr {max(1, int((abs($x2 - $x1) - 2 * $border + $space) / ($size + $space)))}]
    set ny [expr {max(1, int((abs($y2 - $y1) - 2 * $border + $space) / ($size + $space)))}]
    return [expr {$nx * $ny}]
}

# paint a via stack: metals over the whole box, cuts inset so that every
# metal keeps its end enclosure, and return its via list for the strap table
proc stack {layers x1 y1 x2 y2} {
    set names {via1 Via1 via2 Via2 via3 Via3 via4 Via4 via5 TopVia1}
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
                via4 {metal4 metal5} via5 {metal5 metal6}}
    set listed {}
    foreach layer $layers {
        foreach metal [dict get $metals $layer] {
            rect $metal $x1 $y1 $x2 $y2
        }
    }
    foreach layer $layers {
        set inset [expr {$layer eq "via5" ? 0.45 : 0.1}]
        set box [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
        rect $layer {*}$box
        lappend listed "[dict get $names $layer]:[cuts $layer {*}$box]"
    }
    return [join $listed ,]
}

# check the options of a call against their defaults
proc options {given defaults} {
    foreach key [dict keys $given] {
        if {![dict exists $defaults $key]} {
            error "unknown option $key (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $given]
}

# Paint one segment of a recorded path and record its geometry. The current
# flows along the longer side unless -flow names the axis, -parallel counts
# equal layers stacked over it, and -current is the DC current it carries,
# as an expression of the em bench's probes.
proc strap {name layer x1 y1 x2 y2 args} {
    global straps kit
    set o [options $args {-vias - -parallel 1 -current - -flow {}}]
    rect $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set flow [dict get $o -flow]
    if {$flow eq ""} {
        set flow [expr {$dx >= $dy ? "x" : "y"}]
    }
    if {$flow eq "x"} {
        lassign [list $dy $dx] width length
    } else {
        lassign [list $dx $dy] width length
    }
    set width [expr {$width * [dict get $o -parallel]}]
    lappend straps [list $name [dict get $kit $layer] $width $length [dict get $o -vias] [dict get $o -current]]
}

# record a series segment that is drawn elsewhere (a cap plate or a device bar)
proc path {name layer width length args} {
    global straps
    set o [options $args {-vias - -current -}]
    lappend straps [list $name $layer $width $length [dict get $o -vias] [dict get $o -current]]
}

proc pin {name layer x1 y1 x2 y2} {
    global pins
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}

# name an inner net as the schematic does, so that benches can probe it
proc name {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.3um 0 0 0 c $layer
}

proc place {instance cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $instance
    select clear
}

# substrate tie on the ring of a device: pSD, contacts and Metal1
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# place an npn13G2, widen its bars and tie its substrate ring
proc npn {instance nx x y ties} {
    place $instance npn13G2_nx$nx $x $y
    set s [expr {1.85 * ($nx - 1)}]
    set top [expr {$nx == 1 ? 1.01 : 1.02}]
    rect metal1 [expr {$x - 0.925}] [expr {$y + $top}] [expr {$x + $s + 0.925}] [expr {$y + 2.85}]
    rect metal1 [expr {$x - 0.975}] [expr {$y - 2.4}] [expr {$x + $s + 0.975}] [expr {$y - 1.02}]
    set middle [expr {$x + $s / 2}]
    foreach side $ties {
        switch $side {
            left   {tie [expr {$x - 3.15}] [expr {$y - 2.6}] [expr {$x - 2.65}] [expr {$y + 3.05}]}
            right  {tie [expr {$x + $s + 2.65}] [expr {$y - 2.6}] [expr {$x + $s + 3.15}] [expr {$y + 3.05}]}
            top    {tie [expr {$middle - 1}] [expr {$y + 3.08}] [expr {$middle + 1}] [expr {$y + 3.58}]}
            bottom {tie [expr {$middle - 1}] [expr {$y - 3.13}] [expr {$middle + 1}] [expr {$y - 2.63}]}
        }
    }
}

# One half of a cascode: the input device at y = 6 with its cascode abutting
# above. Its ring is tied on the outer side, under the input device and over
# the cascode, and the ties are joined by a Metal1 frame that reaches the
# substrate spine on Metal2 at the top.
proc half {side lower nxl xl upper nxu xu} {
    set sl [expr {1.85 * ($nxl - 1)}]
    set su [expr {1.85 * ($nxu - 1)}]
    npn $lower $nxl $xl 6 [list $side bottom]
    npn $upper $nxu $xu 13.11 [list $side top]
    set ml [expr {$xl + $sl / 2}]
    set mu [expr {$xu + $su / 2}]
    if {$side eq "left"} {
        set al [expr {$xl - 3.11}]
        set au [expr {$xu - 3.11}]
        set bl [expr {$ml + 0.96}]
        set bu [expr {$mu + 0.96}]
    } else {
        set al [expr {$xl + $sl + 3.11}]
        set au [expr {$xu + $su + 3.11}]
        set bl [expr {$ml - 0.96}]
        set bu [expr {$mu - 0.96}]
    }
    set w [expr {$side eq "left" ? 0.42 : -0.42}]
    rect metal1 $al 2.91 $bl 3.33
    rect metal1 $al 2.91 [expr {$al + $w}] 10.44
    rect metal1 $al 9.12 [expr {$au + $w}] 10.44
    rect metal1 $au 9.12 [expr {$au + $w}] 16.9
    rect metal1 $au 16.23 $bu 16.9
    stack via1 [expr {$mu - 0.96}] 16.2 [expr {$mu + 0.96}] 16.9
}

# join each input device's collector to its cascode's emitter above it
proc cascodes {node xs} {
    foreach x $xs side {a b} {
        stack via1 [expr {$x + 1.8}] 7.1 [expr {$x + 3.75}] 8.8
        rect metal2 [expr {$x + 1.8}] 7.1 [expr {$x + 3.75}] 12.8
        name $node$side metal2 [expr {$x + 2}] 10 [expr {$x + 3.5}] 11
    }
}

# base straps of a mirrored input pair, from the inner ends of its base
# bars to a pin on the axis; the two halves are in parallel, so each
# segment is recorded once at twice its width
proc bases {name axis left right current} {
    rect metal1 $left 3.6 [expr {$axis - 1.6}] 4.98
    strap $name metal1 [expr {$axis + 1.6}] 3.6 $right 4.98 -parallel 2 -current $current
    rect metal1 [expr {$axis - 2.8}] 0 [expr {$axis - 1.6}] 4.98
    strap $name metal1 [expr {$axis + 1.6}] 0 [expr {$axis + 2.8}] 4.98 -parallel 2 -current $current
    rect metal1 [expr {$axis - 2.8}] 0 [expr {$axis + 2.8}] 1.0
    pin $name metal1 [expr {$axis - 2.8}] 0 [expr {$axis - 1.6}] 0.6
}

# Emitter bar of a mirrored input pair from the inner ends of its emitters
# to a via stack on the axis, which climbs to a TopMetal1 riser and pin.
# Where reach names the outer ends of the emitters, Metal3 doubles the bar
# over the whole pair to carry the stage current. Its vias stop short of
# the stack, because Magic cut two overlapping Via2 arrays closer than V2.b
# allows. Above the pin the riser widens to the TopMetal1 space of its
# neighbours (in1 or in3, and the ground strap), for more TopVia1 cuts.
proc emitters {name axis left right reach top current} {
    rect metal2 [expr {$left - 0.05}] 5.215 [expr {$right + 0.05}] 6.77
    set layers 1
    if {$reach ne ""} {
        rect metal3 [lindex $reach 0] 5.215 [lindex $reach 1] 6.77
        stack via2 [lindex $reach 0] 5.215 [expr {$axis - 3.1}] 6.77
        stack via2 [expr {$axis + 3.1}] 5.215 [lindex $reach 1] 6.77
        set layers 2
    }
    set bar [expr {$axis - 2.8 - ($left - 0.05)}]
    path $name Metal2 [expr {2 * $layers * 1.555}] $bar -current $current

    set lower [stack {via2 via3 via4} [expr {$axis - 2.8}] 1.1 [expr {$axis + 2.8}] 7.5]
    rect metal5 [expr {$axis - 2.8}] 0 [expr {$axis + 2.8}] $top
    set upper [stack via5 [expr {$axis - 2.3}] 0.6 [expr {$axis + 1.3}] $top]

    # The current climbs every layer of the stack at once, so the riser
    # counts from the pin to the middle of the bar.
    path $name TopMetal1 2 6 -vias "$upper,$lower" -current $current
    pin $name metal6 [expr {$axis - 1}] 0 [expr {$axis + 1}] 0.6
}

# Cascode base straps from both bars to a via stack on the axis, then a
# Metal3 and Metal4 riser from x1 to x2 up into the base cap's plate. Over
# -gap (its bottom and top) the riser keeps to Metal3, so that the
# collector run can pass on Metal4.
proc cascode_base {name axis left right x1 x2 current args} {
    set o [options $args {-gap {}}]
    rect metal1 $left 10.71 [expr {$axis - 1.5}] 12.09
    strap $name metal1 [expr {$axis + 1.5}] 10.71 $right 12.09 -parallel 2 -current $current
    set vias [stack {via1 via2 via3} [expr {$axis - 2}] 9.2 [expr {$axis + 2}] 12.09]
    path $name Metal1 4.0 2.89 -vias $vias -current $current
    if {$x2 < $axis - 2} {
        stack via3 $x1 9.2 [expr {$axis - 2}] 12.09
        path $name Metal4 [expr {2 * 2.89}] [expr {$axis - 2 - $x2}] -current $current
    }
    set gap [dict get $o -gap]
    if {$gap eq ""} {
        stack via3 $x1 9.2 $x2 26
        set single 0
    } else {
        lassign $gap lower upper
        stack via3 $x1 9.2 $x2 $lower
        rect metal3 $x1 $lower $x2 $upper
        stack via3 $x1 $upper $x2 26
        set single [expr {$upper - $lower}]
        path $name Metal3 [expr {$x2 - $x1}] $single -current $current
    }
    set vias [stack via4 $x1 21.7 $x2 26]
    path $name Metal4 [expr {2 * ($x2 - $x1)}] [expr {12.5 - $single}] -vias $vias -current $current
}

# Collector bar over a cascode pair on Metal5, tapped on the axis and led
# up and sideways to a riser at x1..x2 that ends on a pin. The tap on the
# axis gives both cascodes equal paths to the pin. The run stays on Metal5
# where the stage's ground strap crosses it on TopMetal1 at ground_x2 and
# gains TopMetal1 on top beyond, where the table records that layer alone.
# Stage 2 carries more current than Metal5 alone allows, so Metal4 doubles
# its bar (-double), its tap is widened, and Metal4 runs under its run from
# the height -under, clear of the substrate spine.
proc collectors {name axis xs s riser_x1 riser_x2 ground_x2 args} {
    set o [options $args {-tap 1.5 -double 0 -under {} -edge {} -pin metal5 -plate {} -current -}]
    set tap [dict get $o -tap]
    set roof 20.9
    set current [dict get $o -current]
    set edge [dict get $o -edge]
    if {$edge eq ""} {
        set edge [expr {$riser_x2 - 1}]
    }
    set top [expr {$ground_x2 + 1.7}]

    # With -plate, each collector's whole Metal1 bar takes Via1, Via2 rises
    # beside the base strap's riser, and Metal3, Metal4 and Metal5 form one
    # plate over both cascodes up to the roof, joined by Via3 and Via4 over
    # all of it, with Metal3 and Metal4 ending at the plate's x. The three
    # layers have the same sheet resistance, so the plate counts as one line
    # three times as wide, to the axis from both collectors and on to the
    # ground strap's crossing, beyond which TopMetal1 is recorded alone.
    set plate [dict get $o -plate]
    if {$plate ne ""} {
        set counts {Via1 0 Via2 0}
        foreach x $xs {
            foreach {layer x1} [list via1 [expr {$x - 0.925}] via2 $x] {
                set item [stack $layer $x1 14.13 [expr {$x + $s + 0.925}] 15.96]
                lassign [split $item :] label count
                dict incr counts $label $count
            }
        }
        set left [lindex $xs 0]
        rect metal5 [expr {$left - 0.5}] 14.0 $riser_x2 $roof
        set upper [stack {via3 via4} $left 14.13 $plate $roof]
        set vias "Via1:[dict get $counts Via1],Via2:[dict get $counts Via2],$upper"
        set width [expr {3 * ($roof - 14.13)}]
        set centre [expr {[lindex $xs 1] + $s / 2}]
        path $name Metal5 [expr {2 * $width}] [expr {$centre - $axis}] -vias $vias -current $current
        path $name Metal5 $width [expr {$top - $axis}] -current $current
    } else {
        collector_bar $name $axis $xs $s $top $riser_x2 $roof $tap $o
    }

    # riser down to the pin
    rect metal5 $riser_x1 0 $riser_x2 16.5
    set vias [stack via5 $top 16.5 $edge 20.5]
    strap $name metal6 $top 16.5 $edge 20.5 -vias $vias -current $current
    stack via5 $riser_x1 0.5 $edge 16.5
    strap $name metal6 $riser_x1 0 $edge 16.5 -current $current
    if {[dict get $o -pin] eq "metal5"} {
        strap $name metal5 $riser_x1 0 $riser_x2 0.6 -flow y -current $current
    }
    pin $name [dict get $o -pin] $riser_x1 0 $riser_x2 0.6
}

# Collector bar on Metal5 over both collectors' via stacks, tapped on the
# axis and run to the ground strap's crossing at top
proc collector_bar {name axis xs s top riser_x2 roof tap o} {
    set current [dict get $o -current]

    # bar and its vias down to both collectors
    foreach x $xs {
        set vias [stack {via1 via2 via3 via4} $x 14.21 [expr {$x + $s}] 15.91]
    }
    set left [expr {[lindex $xs 0] - 0.5}]
    set right [expr {[lindex $xs 1] + $s + 0.5}]
    rect metal5 $left 14.0 $right 16.1
    set bar 2.1
    if {[dict get $o -double]} {
        stack via4 $left 14.0 [expr {$axis - $tap}] 16.1
        stack via4 [expr {$axis + $tap}] 14.0 $right 16.1
        set bar 4.2
    }
    set centre [expr {[lindex $xs 1] + $s / 2}]
    set both {}
    foreach item [split $vias ,] {
        lassign [split $item :] layer count
        lappend both "$layer:[expr {2 * $count}]"
    }
    path $name Metal5 [expr {2 * $bar}] [expr {$centre - $axis}] -vias [join $both ,] -current $current

    # tap and run
    rect metal5 [expr {$axis - $tap}] 16.1 [expr {$axis + $tap}] 16.5
    path $name Metal5 [expr {2 * $tap}] 0.4 -current $current
    set under [dict get $o -under]
    if {$under eq ""} {
        strap $name metal5 [expr {$axis - $tap}] 16.5 $top $roof -current $current
    } else {
        # Metal4 and Metal5 have the same sheet resistance, so the run
        # counts as one line as wide as both together.
        rect metal5 [expr {$axis - $tap}] 16.5 $top $roof
        set vias [stack via4 [expr {$axis - $tap}] $under [expr {$top + 0.8}] $roof]
        set width [expr {2 * $roof - 16.5 - $under}]
        path $name Metal5 $width [expr {$top - $axis + $tap}] -vias $vias -current $current
    }
    rect metal5 $top 16.5 $riser_x2 $roof
}

set all {via1 via2 via3 via4}
set upper {via2 via3 via4}

# Every coil's two pins sit side by side on the bottom edge, where the coils
# lie, and the stages sit on that edge too. From the left: the substrate cap
# of stage 1, the input cap with rfin and its discharge return, stage 1
# (in1, b1, e1, vss1), vc1 and c2 with the interstage cap, stage 2 (in3,
# b3, e3, vss2), rfout, c4 and vc2 at its decoupling cap. The low-gain
# shunt lies between c2 and the interstage cap. The cascode base caps and
# vc1's cap sit over the stages, the dumps over Q4 with their base cap, the
# supply caps above them. The step's control pins are on the top edge.

# Everything right of the c2 riser is drawn at its coordinate plus shift,
# which leaves room for the shunt at c2 and for the dumps' base cap between
# vc1's cap and Q4's base cap.
set shift 27
proc right {x} {
    global shift
    return [expr {$x + $shift}]
}

set a1 97
set a2 [right 148]

# DC that each ground net can carry: its stage's emitter coil, when the
# integrator grounds the other pin, plus its reference and the divider
set ground1 {le1 + ibias1 + vcc - c4 - dumpa - dumpb - lc1}
set ground2 {le2 + ibias2}
set divider {vcc - c4 - dumpa - dumpb - lc1}

# ---------------------------------------------------------------- stage 1
half left xq1a 4 [expr {$a1 - 11.9}] xq2a 4 [expr {$a1 - 11.9}]
half right xq1b 4 [expr {$a1 + 6.35}] xq2b 4 [expr {$a1 + 6.35}]
cascodes xstage1_n1 [list [expr {$a1 - 11.9}] [expr {$a1 + 6.35}]]
bases b1 $a1 [expr {$a1 - 5.375}] [expr {$a1 + 5.375}] {b1 + lb1}
emitters e1 $a1 [expr {$a1 - 5.375}] [expr {$a1 + 5.375}] {} 8.5 le1

# Cascode base vcas1, led left under the collector plate and up a wide
# riser into the middle of its cap's bottom edge. The cap is wide and
# shallow over stage 1, because inductance in Q2's base loop makes the
# cascode's output resistance negative where the devices still have gain.
cascode_base vcas1 $a1 [expr {$a1 - 5.375}] [expr {$a1 + 5.375}] 80.8 84.8 vcas1
place xccas cmim_63_21p8 48.4 22.2
path vcas1 TopMetal1 63 21.8 -current $ground1
path vcas1 TopMetal1 5 22.6 -current $ground1

# collector c2 to its pin beside vc1, on a plate that ends short of vc1's
# Metal3 and Metal4 strap, because its resistance sets the interstage's Q
collectors c2 $a1 [list [expr {$a1 - 11.9}] [expr {$a1 + 6.35}]] 5.55 116.2 120 [expr {$a1 + 8}] \
    -plate 112.3 -current lc1

# base feed rb1 under Q1a
place xrb1 rppd_w0p5_l5p57 [expr {$a1 - 11}] 1.7 90
strap rb1 metal1 [expr {$a1 - 5.3}] 0.8 [expr {$a1 - 2.7}] 1.68 -current b1
rect metal1 [expr {$a1 - 12.5}] 1.22 [expr {$a1 - 11.13}] 1.68
rect metal1 [expr {$a1 - 12.5}] 1.0 [expr {$a1 - 11.4}] 1.9
set vias [stack via1 [expr {$a1 - 12.45}] 1.05 [expr {$a1 - 11.45}] 1.85]
strap rb1 metal2 46 1.0 [expr {$a1 - 11.4}] 1.9 -vias $vias -current b1

# ground vss1 for Le1, straight up into the plate of Q2's base cap
strap vss1 metal6 [expr {$a1 + 3}] 0 [expr {$a1 + 8}] 22.6 -current $ground1
pin vss1 metal6 [expr {$a1 + 3}] 0 [expr {$a1 + 8}] 0.6

# ---------------------------------------------------------------- input
place xcin cmim_18p2 62.4 2.2
rect metal5 63 0 67 1.8
pin rfin metal5 63 0 67 0.6
path esd Metal5 4 1.7 -current lesd
strap in1 metal6 70 0 [expr {$a1 - 4}] 2.8 -current lb1
pin in1 metal6 [expr {$a1 - 9.5}] 0 [expr {$a1 - 4}] 0.6

# discharge return of Lesd, beside rfin, up into the plate of xccas
strap esd metal6 55.5 0 60.5 22.6 -current $ground1
pin vss1 metal6 55.5 0 60.5 0.6

# ---------------------------------------------------------------- interstage
# vc1 crosses under c2 on Metal4 and meets its cap's plate from below
stack via3 112.6 0.3 115.6 21.7
strap vc1 metal4 112.6 0 115.6 21.7 -parallel 2 -current lc1
set vias [stack via4 112.6 21.7 115.6 26]
path vc1 Metal4 3 2 -vias $vias -current lc1
strap vc1 metal4 112.6 0 115.6 0.6 -flow y -current lc1
pin vc1 metal4 112.6 0 115.6 0.6

# vc1's cap in three parts round Q2's base cap, their plates joined on
# Metal5 beside it and above it
place xcvc1a cmim_30p7_21p8 113.2 22.2
place xcvc1b cmim_58_34p7 85.8 45.8
place xcvc1c cmim_20_34p7 57.9 45.8
rect metal5 113 44.4 144 45.4
rect metal5 78 70 86 80

# Cc sits beyond the low-gain shunt, and in3 runs on TopMetal1 along the
# bottom edge to its pin beside b3
place xcc cmim_6p5 [right 120.6] 3
path in3 TopMetal1 6.3 6.3 -current lb2
rect metal6 [right 120.7] 0 [right 127] 3.2
strap in3 metal6 [right 127] 0 [expr {$a2 - 4}] 4 -current lb2
pin in3 metal6 [expr {$a2 - 9.5}] 0 [expr {$a2 - 4}] 0.6

# ---------------------------------------------------------------- low-gain shunt
# The DC block's top plate meets the c2 riser on TopMetal1, and its bottom
# plate feeds the switch's drain. The source climbs through a Metal5 island
# into vc1's cap plate, which is vss1. The loop is recorded as strap shunt.
place xcblock cmim_18 121.2 1.8
strap shunt metal6 118.6 2.4 121.8 19.2 -flow x
# The RF current crosses each plate through the MIM, so each plate counts
# at half its side.
path shunt TopMetal1 17.64 9
path shunt Metal5 19.2 9.6

# switch with its fingers upright, drain comb down and source comb up
# Each comb takes its vias on its own half of the fingers, so the drain and
# source metal do not run beside each other, because every femtofarad on the
# drain loads c2 through the block.
set sx 141.6
set sy 12.2
place xswitch nmos_w18_l0p13_ng6 $sx $sy
foreach finger {0 1 2 3 4 5 6} {
    set centre [expr {$sx + 0.15 + 0.51 * $finger}]
    set x1 [expr {$centre - 0.145}]
    set x2 [expr {$centre + 0.145}]
    if {$finger % 2} {
        rect metal1 $x1 $sy $x2 [expr {$sy + 1.5}]
        rect via1 [expr {$centre - 0.1}] [expr {$sy + 0.1}] [expr {$centre + 0.1}] [expr {$sy + 1.4}]
        rect metal2 $x1 10.4 $x2 [expr {$sy + 1.5}]
    } else {
        rect metal1 $x1 [expr {$sy + 1.5}] $x2 [expr {$sy + 3}]
        rect via1 [expr {$centre - 0.1}] [expr {$sy + 1.6}] [expr {$centre + 0.1}] [expr {$sy + 2.9}]
        rect metal2 $x1 [expr {$sy + 1.5}] $x2 [expr {$sy + 3}]
        rect via2 [expr {$centre - 0.1}] [expr {$sy + 1.6}] [expr {$centre + 0.1}] [expr {$sy + 2.9}]
    }
}
set strips [cuts via1 0 0 0.2 1.3]

# drain bar into the block's bottom plate
rect metal2 137 10.4 [expr {$sx + 2.845}] 11.95
set vias [stack {via2 via3 via4} 137 10.4 140.8 15]
path shunt Metal5 3.8 4.6 -vias $vias
strap shunt metal2 140.8 10.4 [expr {$sx + 2.845}] 11.95 -flow x
path shunt Metal2 0.87 1.5 -vias "Via1:[expr {3 * $strips}]"

# source plate over the switch, up into vc1's cap plate
rect metal3 $sx [expr {$sy + 1.5}] [expr {$sx + 3.36}] 21.39
path shunt Metal3 3.36 5 -vias "Via1:[expr {4 * $strips}],Via2:[expr {4 * $strips}]"
rect metal5 140.5 15.3 144.4 21.36
set lower [stack {via3 via4} $sx 15.4 144.4 21.36]
set upper [stack via5 140.7 15.3 143.3 21.36]
path shunt Metal5 2.6 3 -vias "$lower,$upper"
strap shunt metal6 140.7 15.3 143.3 22.6 -flow y

# gate bar under the fingers, out to the gate feed
rect poly [expr {$sx + 0.34}] [expr {$sy - 0.65}] [expr {$sx + 3.02}] [expr {$sy - 0.14}]
foreach contact {0 1 2 3 4} {
    set x1 [expr {$sx + 0.6 + 0.5 * $contact}]
    rect pc $x1 [expr {$sy - 0.55}] [expr {$x1 + 0.16}] [expr {$sy - 0.39}]
}
rect metal1 [expr {$sx + 0.4}] [expr {$sy - 0.6}] 147.08 [expr {$sy - 0.34}]
place xrgate rppd_w0p5_l20 146.6 12.5
rect metal1 146.62 [expr {$sy - 0.6}] 147.08 12.37

# substrate tie of the switch, up to the spine
tie 145.3 $sy 145.8 [expr {$sy + 3}]
rect metal1 145.34 [expr {$sy + 2.9}] 145.76 16.9
stack via1 145.3 16.2 145.8 16.9

# drain hold under the block, from its bottom plate to the source
place xrhold rppd_w0p5_l20 137.6 1
rect metal1 136.2 0.57 138.08 0.87
stack $all 136.2 0.3 137.4 1.9
rect metal1 137.62 21.13 143.4 21.43
stack {via1 via2} 142.4 20.9 143.4 21.45

# shunt_g from the gate feed up the free column to the top edge
rect metal1 146.4 32.5 147.3 33.6
stack {via1 via2} 146.4 32.5 147.3 33.6
rect metal3 146.4 32.5 147.3 143.8
pin shunt_g metal3 146.4 143.2 147.3 143.8

# Cc's bottom plate reaches c2 from the block's top plate, so the crossing
# rides in Lb2 as strap cc
rect metal6 138.7 3.5 140.05 10
set vias [stack via5 140.05 3.5 146 10]
rect metal5 140.05 2.4 147 10.1
path cc TopMetal1 16.8 3.2
path cc TopMetal1 6.5 17.64
strap cc metal6 139.02 3.5 146 10 -flow x -vias $vias
strap cc metal5 146 2.4 147 10.1 -flow x

# ---------------------------------------------------------------- stage 2
half left xq3a 6 [expr {$a2 - 15.6}] xq4a 4 [expr {$a2 - 13.75}]
half right xq3b 6 [expr {$a2 + 6.35}] xq4b 4 [expr {$a2 + 8.2}]
cascodes xstage2_n3 [list [expr {$a2 - 13.75}] [expr {$a2 + 8.2}]]
bases b3 $a2 [expr {$a2 - 5.425}] [expr {$a2 + 5.425}] {b3 + lb2}
set reach [list [expr {$a2 - 15.6 - 0.93}] [expr {$a2 + 6.35 + 9.25 + 0.93}]]
emitters e3 $a2 [expr {$a2 - 5.425}] [expr {$a2 + 5.425}] $reach 8.5 le2

# Cascode base vcas2, straight up beside the axis into the middle of its
# cap's bottom edge. The cap is wide and shallow over both stages' halves,
# because its plate lies in Q4's base loop, and a deep plate there made the
# cascode's output resistance negative above 20 GHz.
cascode_base vcas2 $a2 [expr {$a2 - 7.225}] [expr {$a2 + 7.225}] [right 145.3] [right 147.8] vcas2 -gap {16.2 21.7}
place xcb4 cmim_63_21p8 146 22.2
path vcas2 TopMetal1 63 21.8 -current $ground2
path vcas2 TopMetal1 5 22.8 -current $ground2

# collector c4 to its pin beside vc2
collectors c4 $a2 [list [expr {$a2 - 13.75}] [expr {$a2 + 8.2}]] 5.55 [right 175] [right 178.6] [expr {$a2 + 8}] \
    -tap 3 -double 1 -under 18.3 -edge [right 178.6] -pin metal6 -current c4

# base feed rb3 under Q3b
place xrb3 rppd_w0p5_l5p57 [expr {$a2 + 7.05}] 1.7 90
strap rb3 metal1 [expr {$a2 + 2.75}] 0.8 [expr {$a2 + 6.95}] 1.68 -current b3
rect metal1 [expr {$a2 + 12.75}] 1.22 [expr {$a2 + 14.05}] 1.68
rect metal1 [expr {$a2 + 12.95}] 1.0 [expr {$a2 + 14.05}] 1.9
set vias [stack via1 [expr {$a2 + 13}] 1.05 [expr {$a2 + 14}] 1.85]
strap rb3 metal2 [expr {$a2 + 12.95}] 1.0 [right 249.5] 1.9 -vias $vias -current b3

# ground vss2 for Le2, straight up into the plate of Q4's base cap
strap vss2 metal6 [expr {$a2 + 3}] 0 [expr {$a2 + 8}] 22.8 -current $ground2
pin vss2 metal6 [expr {$a2 + 3}] 0 [expr {$a2 + 8}] 0.6

# ---------------------------------------------------------------- dumps
# Each dump sits over its cascode above the c4 run, under the caps. Its
# emitter strap leaves the n3 jog on Metal3 round the cascode's collector
# vias, and Metal3 doubles its emitter bar. The collectors join a Metal4 bus
# under the caps into xcvc2's plate. The base bars join across the axis and
# reach the base cap's plate beside dumpa.
set dy 24.4
set s [expr {1.85 * 7}]
set dumps {}
foreach {dump q4} [list xdumpa [expr {$a2 - 13.75}] xdumpb [expr {$a2 + 8.2}]] {
    set x [expr {$q4 + 2.775 - $s / 2}]
    lappend dumps $x
    npn $dump 8 $x $dy {bottom}
    set middle [expr {$x + $s / 2}]
    rect metal1 [expr {$middle - 0.96}] 16.65 [expr {$middle + 0.96}] [expr {$dy - 2.75}]
    set name [string range $dump 1 end]

    # emitter strap from the jog
    set jog1 [expr {$q4 + 1.8}]
    set jog2 [expr {$q4 + 3.75}]
    set jog [stack via2 $jog1 9.2 $jog2 12.2]
    set bar [stack via2 [expr {$q4 - 0.925}] 12.325 [expr {$q4 + 6.475}] 13.88]
    set vias "Via2:[expr {[lindex [split $jog :] 1] + [lindex [split $bar :] 1]}]"
    if {$q4 < $a2} {
        set x1 [expr {$q4 - 5.25}]
        set x2 [expr {$x1 + 4.5}]
        strap $name metal3 $x1 9.2 [expr {$q4 + 6.475}] 13.88 -flow x -vias $vias -current $name
    } else {
        set x2 [expr {$q4 + 10.8}]
        set x1 [expr {$x2 - 4.5}]
        strap $name metal3 [expr {$q4 - 0.925}] 9.2 $x2 13.88 -flow x -vias $vias -current $name
    }
    strap $name metal3 $x1 13.88 $x2 [expr {$dy - 0.785}] -current $name
    set vias [stack via2 [expr {$x - 0.925}] [expr {$dy - 0.785}] [expr {$x + $s + 0.925}] [expr {$dy + 0.77}]]
    path $name Metal3 3.11 [expr {$s / 2}] -vias $vias -current $name

    # collectors up into the bus
    set vias [stack {via1 via2 via3} $x [expr {$dy + 1.1}] [expr {$x + $s}] [expr {$dy + 2.8}]]
    path dump_vc2 Metal4 $s 1.7 -vias $vias -current $name
}
lassign $dumps xa xb

# collector bus to xcvc2's plate
strap dump_vc2 metal4 [expr {$xa + $s}] 26.3 $xb 32.3 -current dumpa
strap dump_vc2 metal4 [expr {$xb + $s}] 26.3 [right 184] 32.3 -current {dumpa + dumpb}
rect metal4 $xa 26.3 [right 186.5] 32.3
set vias [stack via4 [right 184] 26.3 [right 186.5] 32.3]
path dump_vc2 Metal4 6 2.5 -vias $vias -current {dumpa + dumpb}

# base bars across the axis and up Metal4 beside Q4's base cap into their
# own cap's plate above it
place xcdump cmim_25 145.6 46
strap dump_b metal1 [expr {$xa + $s + 0.975}] [expr {$dy - 2.4}] [expr {$xb - 0.975}] [expr {$dy - 1.02}]
strap dump_b metal1 150 [expr {$dy - 2.4}] [expr {$xa - 0.975}] [expr {$dy - 1.02}] \
    -vias [stack {via1 via2 via3} 150 19 154 23.4]
strap dump_b metal4 150 19 154 50 -vias [stack via4 150 46.5 154 50]
strap vss2_plates metal6 148 43 168 47.5 -flow y

# dump_b and vcas2 up the free column to the top edge
stack via4 160 47 161 49
rect metal4 160 47 161 143.8
pin dump_b metal4 160 143.2 161 143.8
stack via4 164 39.5 165.5 43.5
rect metal4 164 39.5 165 143.8
pin vcas2 metal4 164 143.2 165 143.8

# ---------------------------------------------------------------- output
place xcout cmim_6p6 [right 167.1] 1.9
rect metal5 [right 168.5] 0 [right 172.5] 2.6
pin rfout metal5 [right 168.5] 0 [right 172.5] 0.6
rect metal6 [right 173] 2.05 [right 178] 8.35

# Rq sits between the c4 riser and vc2's cap, so its return is a short
# Metal5 bridge into the plate
place xrq rppd_w2_l0p54 [right 179.3] 11
rect metal1 [right 179.3] 11.67 [right 181.3] 14.3
stack $all [right 179.3] 12.6 [right 181.3] 14.3
strap rq metal5 [right 178.6] 12.6 [right 181.3] 14.3 -current {c4 - lc2}
rect metal1 [right 179.3] 8.6 [right 181.3] 10.87
set vias [stack $all [right 179.3] 8.6 [right 181.3] 10.3]
strap rq metal5 [right 179.3] 8.6 [right 184.2] 10.3 -vias $vias -current {c4 - lc2}

# vc2 leaves its cap's plate on Metal5 and climbs to a TopMetal1 pin,
# which keeps clear of the plate's TopMetal1
place xcvc2 cmim_58 [right 184.2] 0.6
strap vc2 metal5 [right 180.5] 0 [right 184.2] 8.3 -flow x -current lc2
set vias [stack via5 [right 180.5] 0 [right 182.5] 8.3]
# The current leaves the plate along the whole via column, so the column
# counts at half its length.
path vc2 TopMetal1 2 [expr {8.3 / 2}] -vias $vias -current lc2
pin vc2 metal6 [right 180.5] 0 [right 182.5] 0.6

# ---------------------------------------------------------------- substrate
# Every tie reaches one Metal2 spine along the top of the stages, which
# ends on the tie rows of both substrate caps, so vsub is one metal net.
rect metal2 82 16.2 [right 181.5] 18
strap vsub metal2 45.6 16.2 82 18

# stage 1's half of the substrate cap, with its own row of ties and the pin
place xcsub1 cmim_41 0.6 0.6
tie 42.8 1 45.4 41
stack $all 42.6 0.8 45.6 41.4
rect metal5 42 0.8 42.8 41.4
rect metal2 42.6 0 45.6 0.8
pin vsub metal2 42.6 0 45.6 0.6
path vsub Metal2 3 16.2

# stage 2's half over Q4's base cap, its ties on a row below it and a
# Metal2 and Metal3 riser down to the spine
place xcsub2 cmim_37_45p5 [right 145.6] 64
tie [right 145.7] 60.4 [right 182.5] 62.6
stack $all [right 145.5] 60.2 [right 182.7] 62.8
rect metal5 [right 145.5] 62.5 [right 182.7] 63.6
stack via2 [right 178.5] 16.2 [right 181.5] 60.4

# ---------------------------------------------------------------- ground plates
# vss1 joins the plates of every cap whose top plate it is, and vss2 joins
# xcb4, xcvc2 and xcd2. Every plate is wider than the joins that feed it.
strap vss1_plates metal6 58.45 43.5 143.78 46.5 -flow y -current $ground1
strap vss1_plates metal6 111 22.39 113.6 43.81 -flow x -current $ground1
strap vss1_plates metal6 41 5 55.6 20 -flow x -current $ground1
strap vss1_plates metal6 143 92 [right 146.5] 107 -flow x -current $ground1
strap vss1_plates metal6 5 82 30 86 -flow y -current $ground1
strap vss1_plates metal6 100 79.5 130 85.5 -flow y -current $ground1
strap vss2_plates metal6 [right 182] 25 [right 185] 42 -flow x -current $ground2
strap vss2_plates metal6 [right 190] 58 [right 215] 61 -flow y -current $ground2

# ---------------------------------------------------------------- reference 1
# The replica base resistor lies along the top of stage 1's substrate cap
# and the reference beside it, with its node straight into xcd1's plate.
place xrrep1 rppd_w0p5_l46p43 0.8 44.6 90
place xcd1 cmim_36p5 0.6 46
npn xqr1 1 42.2 50 {left right}
# xrbal1 ends at the reference's emitter riser (x = 45)
place xrbal1 rppd_w26p61_l0p5 18.4 56

# reference node ibias1: collector, xcd1's plate, xrrep1 and the rb1 feed
set vias [stack $all 41.3 51.01 43.1 52.85]
path ibias1 Metal3 1.8 1.84 -vias $vias -current ibias1
rect metal5 37 51.01 43.1 52.85
strap ibias1 metal2 46 0 47 1.9 -current ibias1
set vias [stack via2 46 1.0 47 1.9]
strap ibias1 metal3 46 1.0 47 52.8 -vias $vias -current ibias1
strap ibias1 metal3 43.1 51.1 47 52.8 -flow x -current ibias1
pin ibias1 metal2 46 0 47 0.6

# replica base br1, through xcd1's plate and xrrep1
strap br1 metal5 37 51.01 43.1 52.85 -current br1
path br1 Metal5 36.5 36.5 -current br1
set vias [stack $all 0.2 44.9 1.6 45.9]
strap br1 metal1 0.2 44.12 1.6 45.9 -vias $vias -current br1
set vias [stack via1 47.5 44.0 48.4 44.7]
strap br1 metal1 47.36 44.12 48.4 44.7 -vias $vias -current br1
strap br1 metal2 41.6 44.0 48.4 44.7 -current br1
set vias [stack via1 41.6 47.65 42.8 48.95]
strap br1 metal2 41.6 44.0 42.8 48.95 -vias $vias -current br1

# ballast er1 and its return to vss1
strap er1 metal2 43.1 49.3 44.6 50.7 -flow x -current ibias1
set vias [stack via1 43.6 55.2 44.6 55.87]
strap er1 metal2 43.6 49.3 44.6 55.87 -vias $vias -current ibias1
rect metal1 43.6 55.2 44.6 55.87
strap er1 metal1 18.4 56.63 45 57.4 -current ibias1
set vias [stack {via1 via2 via3 via4 via5} 38.2 56.8 45 59.5]
strap er1 metal6 36 56.8 58.6 59.5 -vias $vias -current ibias1

# substrate ties of the reference down to the cap's tie row
rect metal1 44.89 41.0 45.31 47.44
rect metal1 39.09 46.2 45.31 46.6
rect metal1 39.09 46.2 39.51 47.44

# ---------------------------------------------------------------- reference 2
place xcd2 cmim_36p5 [right 184.4] 60.4
npn xqr2 1 [right 226] 66 {left right}
place xrrep2 rppd_w0p5_l69p79 [right 240] 70
place xrbal2 rppd_w21p63_l0p5 [right 200] 101

# reference node ibias2: collector, xcd2's plate, xrrep2 and the rb3 feed
set vias [stack $all [right 225.1] 67.01 [right 226.9] 68.85]
path ibias2 Metal2 1.8 1.84 -vias $vias -current ibias2
rect metal5 [right 220] 67.01 [right 226.9] 68.85
strap ibias2 metal2 [right 248.5] 0 [right 249.5] 68.8 -current ibias2
strap ibias2 metal2 [right 226.9] 67.1 [right 249.5] 68.8 -current ibias2
pin ibias2 metal2 [right 248.5] 0 [right 249.5] 0.6

# replica base br2, led down the right side on Metal3
set vias [stack via1 [right 239.9] 67.2 [right 240.6] 68.8]
strap br2 metal1 [right 239.9] 67.2 [right 240.6] 69.87 -vias $vias -current br2
rect metal1 [right 239.9] 139.9 [right 240.6] 141
set vias [stack {via1 via2} [right 239.9] 140 [right 242.9] 141]
path br2 Metal1 0.7 1.1 -vias $vias -current br2
strap br2 metal3 [right 242] 63.7 [right 242.9] 141 -current br2
strap br2 metal3 [right 225.1] 63.7 [right 242.9] 64.9 -current br2
set vias [stack {via1 via2} [right 225.1] 63.65 [right 226.9] 64.95]
path br2 Metal3 1.3 1.8 -vias $vias -current br2

# ballast er2 and its return to vss2
strap er2 metal2 [right 223.8] 65.3 [right 225.1] 66.7 -flow x -current ibias2
strap er2 metal2 [right 223.8] 65.3 [right 224.8] 103.2 -current ibias2
set vias [stack via1 [right 222] 101.63 [right 224.8] 103.2]
strap er2 metal1 [right 200] 101.63 [right 224.8] 103.2 -vias $vias -current ibias2
rect metal1 [right 200] 98.2 [right 223.5] 100.87
set vias [stack {via1 via2 via3 via4 via5} [right 200] 98.2 [right 223.5] 100.4]
strap er2 metal6 [right 200] 96 [right 223.5] 100.4 -flow y -vias $vias -current ibias2

# substrate ties of the reference to the cap's tie row
rect metal1 [right 182.5] 61 [right 229.11] 61.8
rect metal1 [right 222.89] 61 [right 223.31] 63.44
rect metal1 [right 228.69] 61 [right 229.11] 63.44

# ---------------------------------------------------------------- supply
place xcbulka cmim_58 85.9 85.2
place xcbulkb cmim_58 0.6 85.2
rect metal5 59 95 85.6 105

# vcc enters on TopMetal1 at the top edge. TopMetal1 carries stage 2's feed
# along the top and down the right edge, and a via stack beside the pin
# hands stage 1's feed and the divider to a Metal4 bus under the bulk caps.
strap vcc metal6 150 142.9 152 143.8 -flow y -current vcc
pin vcc metal6 150 143.2 152 143.8
set vias [stack {via4 via5} 146 137 152 142.9]
path vc1_feed TopMetal1 6 5.9 -vias $vias -current {vcc - c4 - dumpa - dumpb}
rect metal4 0 137 152 143
path vc1_feed Metal4 6 [expr {146 - 120}] -current {vcc - c4 - dumpa - dumpb}
path divider Metal4 6 [expr {110 - 66.2}] -current $divider
strap vc2_feed metal6 152 138.5 [right 248.5] 142.9 -current {c4 + dumpa + dumpb}

# vc1's feed between its cap and the bulk cap. Its riser meets the
# resistor's head in the middle, so each half of the head carries at most
# half of the feed.
place xrvc1 rppd_w40_l0p5 95 82.4
rect metal1 95 83.03 135 88
set vias [stack {via1 via2 via3} 96 83.35 134 88]
strap vc1_feed metal4 110 83.35 120 137 -vias $vias -current lc1
path vc1_feed Metal1 4.97 19 -current {lc1 / 2}
set vias [stack $all 96 80.3 134 81.5]
strap vc1_feed metal1 95 80.3 135 82.27 -flow y -vias $vias -current lc1
path vc1_feed Metal5 38 34.7 -current lc1
path vc1_feed Metal5 30.7 21.8 -current lc1

# vc2's feed beside its cap, fed from TopMetal1 on the right edge
place xrvc2 rppd_w40_l0p5 [right 244] 45 90
set vias [stack {via1 via2 via3 via4 via5} [right 245.2] 5.5 [right 248] 44.5]
strap vc2_feed metal6 [right 244] 5 [right 248.5] 138.5 -vias $vias -current {c4 + dumpa + dumpb}
strap vc2_feed metal1 [right 244.63] 5 [right 246.2] 45 -flow x -current {c4 + dumpa + dumpb}
set vias [stack $all [right 242.3] 5.5 [right 243.3] 44.5]
strap vc2_feed metal1 [right 242.3] 5 [right 243.87] 45 -flow x -vias $vias -current {c4 + dumpa + dumpb}
path vc2_feed Metal5 39 58 -current {c4 + dumpa + dumpb}

# damping resistor between vcc and the bulk plates
place xrbulk rppd_w30_l0p54 72 135 90
rect metal1 70 105 71.87 135
stack $all 70 105.5 71 134.5
rect metal5 70 95 71 135
rect metal1 72.67 105 74.5 135
stack {via1 via2 via3} 73.5 105.5 74.5 134.5
rect metal4 73.5 105.5 74.5 143

# cascode base divider: tap from vcc, xrmid to vdoff, xrbot beside it to
# vss1 on xcbulkb's plate
place xrmid rppd_w1_l23p5 62 100
place xrbot rppd_w1_l10p5 60 123.8
place xrtop rppd_w1_l3p6 65 100
strap divider metal4 65 105 66.2 137 -current $divider
rect metal1 65 103.73 66.2 105
set vias [stack {via1 via2 via3} 65 104 66.2 105]
path divider Metal1 1.2 1.27 -vias $vias -current $divider
strap tap metal1 62 98.8 66 99.87 -current $divider
strap divider metal1 60 123.37 63 123.93 -current $divider
rect metal1 60 134.13 63.4 134.73
rect metal1 61.8 134.13 63.4 136.4
set vias [stack {via1 via2 via3 via4 via5} 61.8 134.4 63.4 136.4]
strap divider metal6 58 134.4 63.4 136.5 -flow x -vias $vias -current $divider

# vdoff up to its pin on the top edge, on Metal2 under the vcc bus
rect metal1 63 123.37 64.6 123.93
stack via1 63.8 123.2 64.6 124.1
rect metal2 63.8 123.2 64.6 136.3
rect metal2 63.8 135.3 155 136.3
rect metal2 154 135.3 155 143.8
pin vdoff metal2 154 143.2 155 143.8

# xrcas1 onto xccas's plate, xrcas2 beside dumpb up into xcb4's plate, both
# fed from the tap by one Metal2 line
place xrcas1 rppd_w1_l3p6 80 46
rect metal1 79.8 43.9 81.2 45.87
set vias [stack $all 79.8 43.9 81.2 45.5]
strap tap metal5 79.8 43.0 81.2 45.5 -vias $vias -current vcas1
set x [right 169.6]
place xrcas2 rppd_w1_l3p6 $x 23
rect metal1 [expr {$x - 0.4}] 21.8 [expr {$x + 1.2}] 22.87
set vias [stack $all [expr {$x - 0.4}] 21.8 [expr {$x + 1.2}] 22.9]
strap tap metal5 [expr {$x - 0.4}] 21.8 [expr {$x + 1.2}] 22.9 -vias $vias -current vcas2
foreach {x y current} [list 80 50.03 vcas1 [right 169.6] 27.03 vcas2] {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    set vias [stack via1 [expr {$x - 0.2}] [expr {$y + 0.1}] [expr {$x + 1.2}] [expr {$y + 1.2}]]
    path tap Metal1 1.4 1.5 -vias $vias -current $current
}
rect metal2 66.5 28.1 [right 170.8] 28.73
rect metal2 66.5 28.1 67.5 99.87
rect metal2 66.5 50.1 81.2 51.23
rect metal1 66 98.8 67.5 99.87
set vias [stack via1 66.5 98.8 67.5 99.87]
path tap Metal2 1 71.8 -vias $vias -current {vcas1 + vcas2}
path tap Metal2 1.13 14.7 -current vcas1
path tap Metal2 0.63 [expr {[right 170.8] - 66.5}] -current vcas2

# ---------------------------------------------------------------- write
select top cell
file mkdir build/layout
gds write build/layout/lna_core.gds

set out [open build/layout/straps.tsv w]
puts $out "strap\tlayer\twidth_um\tlength_um\tvias\tcurrent"
foreach row $straps {
    lassign $row name layer width length vias current
    puts $out [format "%s\t%s\t%.3f\t%.3f\t%s\t%s" $name $layer $width $length $vias $current]
}
close $out

set out [open build/layout/pins.tsv w]
puts $out "pin\tlayer\tx1_um\ty1_um\tx2_um\ty2_um"
select top cell
puts $out [format "lna_core\tboundary\t%.3f\t%.3f\t%.3f\t%.3f" {*}[select bbox]]
foreach row $pins {
    lassign $row name layer x1 y1 x2 y2
    puts $out [format "%s\t%s\t%.3f\t%.3f\t%.3f\t%.3f" $name $layer $x1 $y1 $x2 $y2]
}
close $out
puts "wrote build/layout/lna_core.gds, build/layout/straps.tsv and build/layout/pins.tsv"
quit -noprompt
