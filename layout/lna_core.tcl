# elavo core layout
#
# Run from the project's root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl
# after layout/devices.py has written the kit's device cells. Writes
# build/layout/lna_core.gds and build/layout/straps.tsv.
#
# Coordinates are in um. Every npn13G2 keeps the kit cell's orientation, so
# its collector bar is on top, its base bar below and its emitter on Metal2.
# Decoupling caps have their top plate (TopMetal1) on ground, so every other
# net reaches its plate (Metal5) from below through a via stack.

set devices build/layout/devices
set straps {}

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

# paint one segment of a critical strap and record its geometry
proc strap {name layer x1 y1 x2 y2 {vias -} {parallel 1}} {
    global straps
    array set kit {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4
                   metal5 Metal5 metal6 TopMetal1}
    rect $layer $x1 $y1 $x2 $y2
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    set width [expr {min($dx, $dy) * $parallel}]
    set length [expr {max($dx, $dy)}]
    lappend straps [list $name $kit($layer) $width $length $vias]
}

# record a series path that is drawn elsewhere (a cap plate or a device bar)
proc path {name layer width length {vias -}} {
    global straps
    lappend straps [list $name $layer $width $length $vias]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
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
            left   {set box [list [expr {$x - 3.15}] [expr {$y - 2.6}] [expr {$x - 2.65}] [expr {$y + 3.05}]]}
            right  {set box [list [expr {$x + $s + 2.65}] [expr {$y - 2.6}] [expr {$x + $s + 3.15}] [expr {$y + 3.05}]]}
            top    {set box [list [expr {$middle - 1}] [expr {$y + 3.08}] [expr {$middle + 1}] [expr {$y + 3.58}]]}
            bottom {set box [list [expr {$middle - 1}] [expr {$y - 3.13}] [expr {$middle + 1}] [expr {$y - 2.63}]]}
        }
        lassign $box x1 y1 x2 y2
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect metal1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    }
}

# join each input device's collector to its cascode's emitter above it
proc cascodes {node xs} {
    foreach x $xs side {a b} {
        stack via1 [expr {$x + 1.8}] 7.1 [expr {$x + 3.75}] 8.8
        rect metal2 [expr {$x + 1.8}] 7.1 [expr {$x + 3.75}] 12.8
        name $node$side metal2 [expr {$x + 2}] 10 [expr {$x + 3.5}] 11
    }
}

# base and emitter straps of a mirrored input pair, from the inner ends of
# its base bars to pins on the axis; the two halves are in parallel, so each
# segment is recorded once at twice its width
proc inputs {base emitter axis left right} {
    rect metal1 $left 3.6 [expr {$axis - 1.6}] 4.98
    strap $base metal1 [expr {$axis + 1.6}] 3.6 $right 4.98 - 2
    rect metal1 [expr {$axis - 2.8}] 0 [expr {$axis - 1.6}] 4.98
    strap $base metal1 [expr {$axis + 1.6}] 0 [expr {$axis + 2.8}] 4.98 - 2
    rect metal1 [expr {$axis - 2.8}] 0 [expr {$axis + 2.8}] 1.0
    pin $base metal1 [expr {$axis - 2.8}] 0 [expr {$axis - 1.6}] 0.6

    rect metal2 [expr {$left - 0.05}] 5.215 $axis 6.77
    strap $emitter metal2 $axis 5.215 [expr {$right + 0.05}] 6.77 - 2
    strap $emitter metal2 [expr {$axis - 1}] 0 [expr {$axis + 1}] 6.77
    pin $emitter metal2 [expr {$axis - 1}] 0 [expr {$axis + 1}] 0.6
}

# cascode base straps from both bars to a via stack on the axis, and its
# Metal5 tab up to the base cap's plate
proc cascode_base {name axis left right} {
    rect metal1 $left 10.71 [expr {$axis - 1.5}] 12.09
    strap $name metal1 [expr {$axis + 1.5}] 10.71 $right 12.09 - 2
    set vias [stack {via1 via2 via3 via4} [expr {$axis - 2}] 9.2 [expr {$axis + 2}] 12.09]
    strap $name metal5 [expr {$axis - 2}] 9.2 [expr {$axis + 2}] 17.3 $vias
}

set all {via1 via2 via3 via4}
set upper {via2 via3 via4}

# The stage 1 side (input cap, reference 1, stage 1) returns on vss1 and
# the stage 2 side (stage 2, output, reference 2) on vss2. Each base feed
# resistor sits under its own pair, so the long reference lines carry only
# the decoupled reference node and never the RF base.

# ---------------------------------------------------------------- input cap
place xcin cmim_18p2 4 6
pin rfin metal5 0 10 4.5 20
pin in1 metal6 8 0 18 6.6

# ---------------------------------------------------------------- reference 1
place xrbal1 rppd_w14p64_l0p5 27 2
npn xqr1 1 54 6 {left right}
place xrrep1 rppd_w0p5_l46p43 62 4
place xcd1 cmim_36p5 27 22.6

# ballast er1
stack via2 53.2 5.3 54.8 6.7
rect metal3 39.8 5.3 54.8 6.7
rect metal3 39.8 2.63 41.4 6.7
rect metal1 39.8 2.63 41.4 3.5
stack {via1 via2} 39.9 2.7 41.3 3.45

# ballast return to vss1
rect metal1 27.2 0.3 38 1.87
stack $all 27.5 0.4 37.5 1.8
stack via5 27.5 0.4 37.5 2.3
rect metal6 27 0 38 2.8
rect metal6 33 0 38 23.5

# replica base br1
stack via1 53.2 3.8 54.8 4.8
rect metal2 53.0 3.75 62.7 4.9
rect metal1 61.8 3.0 62.7 3.87
stack via1 61.9 3.1 62.6 3.8
rect metal2 61.8 3.0 62.7 4.9

# reference node ibias1, with rrep1's top end straight into cd1's plate
stack via1 53.2 7.3 54.8 8.75
rect metal2 53.0 7.3 66 8.8
rect metal2 65 0 66 8.8
pin ibias1 metal2 65 0 66 0.6
stack $upper 63.6 7.4 65.9 8.7
rect metal5 63.5 7.3 66 22.3
rect metal1 61.8 50.56 63.5 52.0
stack $all 61.8 50.56 63.5 52.0

# ---------------------------------------------------------------- stage 1
# Q1a and Q1b sit mirror-symmetric about the axis at x = 90, each with its
# cascode Q2 abutting above, so n1 is a short Metal2 jog inside each pair.
npn xq1a 4 78.1 6 {left top bottom}
npn xq1b 4 96.35 6 {right top bottom}
npn xq2a 4 78.1 13.11 {left top bottom}
npn xq2b 4 96.35 13.11 {right top bottom}

cascodes xstage1_n1 {78.1 96.35}
inputs b1 e1 90 84.625 95.375

# base feed rb1 under Q1a
place xrb1 rppd_w0p5_l5p57 79 1.7 90
rect metal1 84.7 0.8 87.3 1.68
rect metal1 77.5 1.22 78.87 1.68
rect metal1 77.5 1.0 78.6 1.9
stack via1 77.55 1.05 78.55 1.85
rect metal2 65 1.0 78.6 1.9

# cascode base vcas1 to its cap directly above
cascode_base vcas1 90 84.625 95.375
place xccas cmim_36p5 71.75 17.8
path vcas1 TopMetal1 36.5 36.5

# collector c2
foreach x {78.1 96.35} {
    stack {via1 via2} $x 14.21 [expr {$x + 5.55}] 15.91
}
rect metal3 77.6 14.21 108.5 15.91
rect metal3 107 0 108.5 15.91
pin c2 metal3 107 0 108.5 0.6

# ground vss1 and substrate vsub
strap vss1 metal6 68 0 73 18.1
strap vcas1 metal6 68 0 73 18.1
rect metal6 68 18 73 22
pin vss1 metal6 68 0 73 1.7
rect metal1 74.95 0 75.45 3.6
path vsub Metal1 0.5 3.6
pin vsub metal1 74.95 0 75.45 0.6

# ---------------------------------------------------------------- interstage cap
place xcc cmim_6p5 110 4
rect metal3 107 6 110.3 9
stack {via3 via4} 108.6 6.2 109.9 8.8
pin in3 metal6 111.5 0 115.5 4.5

# ---------------------------------------------------------------- stage 2
npn xq3a 6 123.35 6 {left top bottom}
npn xq3b 6 145.3 6 {right top bottom}
npn xq4a 4 125.2 13.11 {left top bottom}
npn xq4b 4 147.15 13.11 {right top bottom}

cascodes xstage2_n3 {125.2 147.15}
inputs b3 e3 138.95 133.575 144.325

# base feed rb3 under Q3b
place xrb3 rppd_w0p5_l5p57 146 1.7 90
rect metal1 141.7 0.8 145.9 1.68
rect metal1 151.7 1.22 153 1.68
rect metal1 151.9 1.0 153 1.9
stack via1 151.95 1.05 152.95 1.85
rect metal2 151.9 1.0 190.5 1.9

# cascode base vcas2
cascode_base vcas2 138.95 131.725 146.175
place xcb4 cmim_37 120.45 17.8
path vcas2 TopMetal1 37 37

# collector c4 on TopMetal1, far above the substrate
foreach x {125.2 147.15} {
    stack {via1 via2 via3 via4 via5} $x 14.21 [expr {$x + 5.55}] 15.91
}
rect metal6 124.7 14.0 172 16.1
rect metal6 158 0 160 16.1
pin c4 metal6 158 0 160 1.7

# ground vss2
strap vss2 metal6 118.5 0 122 18.1
strap vcas2 metal6 118.5 0 122 18.1
rect metal6 118.5 18 122 22
pin vss2 metal6 118.5 0 122 1.7

# ---------------------------------------------------------------- output
place xcout cmim_5p3 161.6 4
rect metal6 162 9 166.5 14.1
pin rfout metal5 162.5 0 166.5 3.6

place xrq rppd_w2_l1p4 170 12
rect metal1 170 13.53 172 15.9
stack {via1 via2 via3 via4 via5} 170 13.6 172 15.9
rect metal1 170 10.5 172 11.87
stack {via1 via2 via3} 170.1 10.6 171.9 11.8
rect metal4 170 10.5 249 11.9
rect metal4 247 10.5 249 63.5
stack via4 247.1 62.2 248.9 63.4

# ---------------------------------------------------------------- reference 2
npn xqr2 1 196 6 {left right}
place xrbal2 rppd_w14p43_l0p5 202 2
place xrrep2 rppd_w0p5_l69p79 250 4
place xcd2 cmim_36p5 250 22.6

# reference node ibias2
rect metal2 189.5 0 190.5 8.8
pin ibias2 metal2 189.5 0 190.5 0.6
stack via1 195.2 7.3 196.8 8.75
rect metal2 189.5 7.3 259.5 8.8
rect metal1 249.8 73.92 252.5 74.9
stack via1 251.6 73.95 252.4 74.85
rect metal2 251.5 7.3 252.5 74.9
stack $upper 255 7.4 259 8.7
rect metal5 255 7.3 259 22.3

# replica base br2
stack via1 195.2 3.8 196.8 4.8
rect metal2 195.0 3.75 250.7 4.9
rect metal1 249.8 3.0 250.7 3.87
stack via1 249.9 3.1 250.6 3.8
rect metal2 249.8 3.0 250.7 4.9

# ballast er2
stack via2 195.2 5.3 196.8 6.7
rect metal3 195.2 5.3 203.6 6.7
rect metal3 202.2 2.63 203.6 6.7
rect metal1 202.2 2.63 203.6 3.5
stack {via1 via2} 202.3 2.7 203.5 3.45

# ballast return to vss2
rect metal1 203 0.3 216 1.87
stack $all 203.5 0.4 215.5 1.8
stack via5 203.5 0.4 215.5 2.3
rect metal6 203 0 223 2.8
rect metal6 216 0 221 26
rect metal6 216 19 253 26

# ---------------------------------------------------------------- supply
place xcvc1 cmim_58 2 62.6
place xcbulka cmim_58 63.2 62.6
place xcbulkb cmim_58 124.4 62.6
place xcsub cmim_58 186 62.6
place xcvc2 cmim_33 247.2 62.6

# ground plates
rect metal6 62 30 73 40
rect metal6 30 59 50 63.5
rect metal6 80 54 100 63.5
rect metal6 59 80 64.5 100
rect metal6 120 80 125.5 100
rect metal5 121 80 125 100
rect metal6 157 30 252 40
rect metal6 255 59 275 63.5
rect metal6 181 80 187 100

# supply bus vcc
rect metal4 0 71.2 297 73.2
pin vcc metal4 0 71.2 1.5 73.2

# collector feeds and bulk damping
# xrvc2 runs past cvc2's plate, so only the part under the plate goes up to Metal5
foreach {instance cell x width plate} {xrvc1 rppd_w40_l0p5 8 40 48 xrbulk rppd_w30_l0p54 70 30 100
                                       xrvc2 rppd_w74_l0p5 254 74 280.2} {
    place $instance $cell $x 70
    set right [expr {$x + $width}]
    rect metal1 $x 68.5 $right 69.87
    stack {via1 via2 via3} [expr {$x + 1}] 68.6 [expr {$right - 1}] 69.5
    stack via4 [expr {$x + 1}] 68.6 [expr {$plate - 1}] 69.5
    set head [expr {$cell eq "rppd_w30_l0p54" ? 70.67 : 70.63}]
    rect metal1 $x $head $right 71.8
    stack {via1 via2 via3} [expr {$x + 1}] 71.0 [expr {$right - 1}] 71.7
}
pin vc1 metal5 20 120.5 24 121.2
pin vc2 metal5 270 94.9 274 95.6

# substrate tie under the substrate decoupling cap
rect psd 190 64 193 67
rect psc 190.2 64.2 192.8 66.8
stack $all 190 64 193 67

# cascode divider
place xrbot rppd_w1_l34 10 26
place xrtop rppd_w1_l3p6 14 40
place xrcas1 rppd_w1_l3p6 104 25
place xrcas2 rppd_w1_l3p6 154 25

rect metal1 9.5 60.13 11.5 61.6
stack $all 9.5 60.2 11.5 61.6
stack via5 9.3 60.0 11.7 61.6
rect metal6 7.5 59.4 13.5 64

rect metal1 9.8 24.5 12.6 25.87
stack via1 11.6 24.6 12.5 25.5
rect metal2 11.5 23.5 12.6 40
rect metal1 11.5 39.0 15.2 39.87
stack via1 11.6 39.1 12.5 39.8

rect metal1 13.8 43.73 15.2 45
stack {via1 via2 via3} 13.9 44.0 15.1 44.9
rect metal4 3.5 43.9 15.2 45
rect metal4 3.5 43.9 5.5 73.2

foreach x {104 154} {
    rect metal1 [expr {$x - 0.2}] 28.73 [expr {$x + 1.2}] 30.2
    stack $all [expr {$x - 0.1}] 29.0 [expr {$x + 1.1}] 30.1
    rect metal1 [expr {$x - 0.2}] 23.5 [expr {$x + 1.2}] 24.87
    stack {via1 via2} [expr {$x - 0.1}] 23.6 [expr {$x + 1.1}] 24.4
}
rect metal3 11.5 23.5 155.3 24.5
stack via2 11.6 23.6 12.5 24.4

# ---------------------------------------------------------------- write
select top cell
file mkdir build/layout
gds write build/layout/lna_core.gds

set out [open build/layout/straps.tsv w]
puts $out "strap\tlayer\twidth_um\tlength_um\tvias"
foreach row $straps {
    lassign $row name layer width length vias
    puts $out [format "%s\t%s\t%.3f\t%.3f\t%s" $name $layer $width $length $vias]
}
close $out
puts "wrote build/layout/lna_core.gds and build/layout/straps.tsv"
quit -noprompt
