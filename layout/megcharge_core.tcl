# FEEDBACK NETWORK UNITS
# One line per element, so that a unit count or a W/L changes here alone. Each half of Rf is
# two standard units and an lvt unit in one diffusion, XGF is isolated units in one row and XGS
# is one diffusion with a contact between units. The servo output's two fingers share their drain.
set feedback_units {
    XRA  sky130_fd_pr__pfet_01v8     0.42 1    2
    XRAS sky130_fd_pr__pfet_01v8_lvt 0.42 0.5  1
    XRB  sky130_fd_pr__pfet_01v8     0.42 1    2
    XRBS sky130_fd_pr__pfet_01v8_lvt 0.42 0.5  1
    XGF  sky130_fd_pr__pfet_01v8     0.42 1    28
    XGS  sky130_fd_pr__nfet_01v8     0.42 3    5
    XSO  sky130_fd_pr__pfet_01v8     0.42 4    2
    XSK  sky130_fd_pr__pfet_01v8     0.42 4    1
    XSF1 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1
    XSF2 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1
    XSC  sky130_fd_pr__nfet_01v8     0.42 0.15 1
}
set feedback_caps {
    XCF 6.75
    XCC 7
}

# OTA UNITS
set top_mirror_width 1.1 ;# unit width of XMTOPR and XMTOPO

# SPINES
# Vertical metal3 trunks, one a net. Every row reaches them on a metal2 line at its own height.
# The right spine stands between Cf and the follower, with gf and fb_out nearest the band, so
# that the switch lines below never pass under gf's trunk.
set spine(left) {vdd vss tail fold_ref fold_out mirror ota_out top_ref top_out vbp vbpc vbn vbnc inp vgr}
set spine(right) {fb_out gf vss vsink vdiv settle_n sx vsv}
set ports(left) {vdd vss inp ota_out vbp vbpc vbn vbnc vgr}
set ports(right) {fb_out vdiv vsink settle_n gf vsv}

set bus_pitch 0.8
set trunk_pitch 1.3

# DRAWING HELPERS

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.2
}

proc via3 {x y} {
    square metal3 $x $y 0.3
    square via3 $x $y 0.2
}

# Metal2 between two via1 stacks, over metal1 that must not be touched
proc hop {x1 y1 x2 y2} {
    via1 $x1 $y1
    via1 $x2 $y2
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

# Moves the selection by dx, dy
proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# Tap ring on the centre lines of a box, with contacts, metal1 and mcon on every side
proc tap_ring {kind x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    tech unlock *
    sky130::guard_ring_draw ${kind}sc ${kind}sd
    tech revert
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
    if {$kind eq "n"} {
        foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
            rect nwell [expr {$a - 0.42}] [expr {$b - 0.42}] [expr {$c + 0.42}] [expr {$d + 0.42}]
        }
    }
}

# Well tap beside a device drawn without a ring: one contact, metal1 over the diffusion's height
proc well_tap {x y1 y2} {
    set y [expr {($y1 + $y2) / 2.0}]
    rect nsd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    square nsc $x $y 0.085
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    rect nwell [expr {$x - 0.265}] [expr {$y1 - 0.18}] [expr {$x + 0.265}] [expr {$y2 + 0.18}]
}

# DEVICES
# A generated cell is centred on its origin. Offsets below are those of the kit's generator
# with gate contacts on one side only (topc 1, botc 0) and a guard ring with mcon and metal1 on
# its top and bottom (viagt, viagb), to which frame adds its sides; the nfet cells report a
# bounding box 0.055 um larger than their drawn layers.

# Each new cell starts at its own spot, because Magic drops a second use of a cell placed
# exactly over a first one.
proc make {inst device args} {
    global geo
    set spot [expr {1000 + 40 * [array size geo]}]
    box ${spot}um 0um ${spot}um 0um
    set params [dict merge {topc 1 botc 0 guard 1 viagt 100 viagb 100} $args]
    magic::gencell sky130::$device $inst {*}$params
    select cell $inst
    set b [box values]
    set kind [expr {[string match *pfet* $device] ? "p" : "n"}]
    set trim [expr {$kind eq "p" || ![dict get $params guard] ? 0.0 : 0.055}]
    set geo($inst) [dict create kind $kind \
        w [dict get $params w] l [dict get $params l] nf [dict get $params nf] \
        overlap [expr {[dict exists $params doverlap] ? [dict get $params doverlap] : 1}] \
        x0 [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] \
        y0 [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}] \
        hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0 - $trim}] \
        hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0 - $trim}] \
        oy [expr {[dict exists $params dev_sub_type] ? 0.0025 : 0.085}] \
        ring [dict get $params guard] cx 0 cy 0 flip 0]
}

proc put {inst cx cy {flip 0}} {
    global geo
    select cell $inst
    if {$flip} {
        upsidedown
    }
    set dx [grid [expr {$cx - [dict get $geo($inst) x0]}]]
    set dy [grid [expr {$cy - [dict get $geo($inst) y0]}]]
    shift $dx $dy
    dict set geo($inst) cx [grid $cx]
    dict set geo($inst) cy [grid $cy]
    dict set geo($inst) flip $flip
    if {[dict get $geo($inst) ring]} {
        frame $inst
    }
}

# Metal1 over the whole ring of a placed cell, with mcon down its sides. The generator's own
# mcon on the sides would meet those of the top and bottom too closely at the corners.
proc frame {inst} {
    set x1 [ring_x $inst left]
    set x2 [ring_x $inst right]
    set y1 [expr {[g $inst cy] - [g $inst hh] + [ring_inset $inst]}]
    set y2 [expr {[g $inst cy] + [g $inst hh] - [ring_inset $inst]}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach x [list $x1 $x2] {
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    }
}

# A cell without a ring, placed by its origin. The origin is 0.085 um above the middle of the
# cell's box, which its well sets, or 0.0025 um where the cell has no well.
proc put_origin {inst x y {flip 0}} {
    set dy [g $inst oy]
    put $inst $x [expr {$flip ? $y + $dy : $y - $dy}] $flip
}

proc g {inst key} {
    global geo
    return [dict get $geo($inst) $key]
}

proc width_of {inst} {
    return [expr {2 * [g $inst hw]}]
}

proc height_of {inst} {
    return [expr {2 * [g $inst hh]}]
}

# Cell-relative height to absolute
proc abs_y {inst y} {
    if {[g $inst flip]} {
        return [expr {[g $inst cy] - $y}]
    }
    return [expr {[g $inst cy] + $y}]
}

# -1 where the source and drain side faces down
proc sd_dir {inst} {
    return [expr {[g $inst flip] ? 1 : -1}]
}

# +1 where a face ("sd" or "gate") of the cell is at its top
proc face_dir {inst face} {
    return [expr {$face eq "sd" ? [sd_dir $inst] : -[sd_dir $inst]}]
}

proc diff_top {inst} {
    return [expr {[g $inst hh] - ([g $inst kind] eq "p" ? 1.10 : 0.995)}]
}

proc diff_edge {inst} {
    return [abs_y $inst [expr {[diff_top $inst] - [g $inst w]}]]
}

proc pad_y {inst} {
    set lift [expr {[g $inst kind] eq "p" ? 0.205 : 0.16}]
    return [abs_y $inst [expr {[diff_top $inst] + $lift + 0.115}]]
}

proc pitch {inst} {
    return [expr {[g $inst l] + ([g $inst overlap] ? 0.29 : 0.86)}]
}

proc strip_x {inst k} {
    return [expr {[g $inst cx] + ($k - [g $inst nf] / 2.0) * [pitch $inst]}]
}

proc finger_x {inst j} {
    if {[g $inst overlap]} {
        return [expr {[g $inst cx] + ($j + 0.5 - [g $inst nf] / 2.0) * [pitch $inst]}]
    }
    return [expr {[g $inst cx] + ($j - ([g $inst nf] - 1) / 2.0) * [pitch $inst]}]
}

# Source/drain stripes of a finger drawn in its own diffusion
proc stripe_x {inst j side} {
    set half [expr {[g $inst l] / 2.0 + 0.145}]
    if {$side eq "left"} {
        return [expr {[finger_x $inst $j] - $half}]
    }
    return [expr {[finger_x $inst $j] + $half}]
}

proc ring_inset {inst} {
    return [expr {[g $inst kind] eq "p" ? 0.265 : 0.21}]
}

proc ring_x {inst {side left}} {
    if {$side eq "left"} {
        return [expr {[g $inst cx] - [g $inst hw] + [ring_inset $inst]}]
    }
    return [expr {[g $inst cx] + [g $inst hw] - [ring_inset $inst]}]
}

proc ring_y {inst} {
    return [abs_y $inst [expr {0.75 - [g $inst hh]}]]
}

# Centre line of the ring along a face
proc ring_face_y {inst face} {
    return [expr {[g $inst cy] + [face_dir $inst $face] * ([g $inst hh] - [ring_inset $inst])}]
}

# Where a stripe's or a pad's metal1 starts on a face
proc face_start {inst face} {
    if {$face eq "sd"} {
        return [expr {[diff_edge $inst] - [sd_dir $inst] * 0.1}]
    }
    return [pad_y $inst]
}

# Height of the k-th metal2 line beside a cell, on its source/drain side or its gate side
proc channel_y {inst side k} {
    global bus_pitch
    set step [expr {0.8 + $k * $bus_pitch}]
    return [expr {[g $inst cy] + [face_dir $inst $side] * ([g $inst hh] + $step)}]
}

# LINES AND TRUNKS
# A line is a metal2 run at one height that ends on a trunk of one spine, or on none.

proc line {net y side x} {
    global lines
    set key [list $net [grid $y] $side]
    if {[info exists lines($key)]} {
        lassign $lines($key) a b
        set lines($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set lines($key) [list $x $x]
    }
}

proc trunk_x {side net} {
    global spine spine_x trunk_pitch
    set k [lsearch -exact $spine($side) $net]
    if {$k < 0} {
        error "no $side trunk for $net"
    }
    if {$side eq "left"} {
        return [expr {$spine_x(left) - $k * $trunk_pitch}]
    }
    return [expr {$spine_x(right) + $k * $trunk_pitch}]
}

proc tap_trunk {side net y} {
    global trunks
    lappend trunks([list $side $net]) $y
}

# Metal1 run from a stripe or pad at y0 to a via on a line at y1
proc stub {x y0 y1 net side {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    set over [expr {$y1 > $y0 ? 0.2 : -0.2}]
    rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y1 + $over}]
    via1 $x $y1
    line $net $y1 $side $x
}

# Metal2 run from a via at y0 up or down to a line at y1
proc riser {x y0 y1 net side} {
    via1 $x $y0
    set over [expr {$y1 > $y0 ? -0.2 : 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y0 + $over}] [expr {$x + 0.2}] $y1
    line $net $y1 $side $x
}

# Stripe or pad on a face to a line at y. The cell's ring has metal1 all round, so the run
# crosses it on metal2 between two vias.
proc cross {inst face x y net side {wide 0.3}} {
    set out [face_dir $inst $face]
    set ring [ring_face_y $inst $face]
    set inner [expr {$ring - $out * 0.43}]
    set outer [expr {$ring + $out * 0.43}]
    set half [expr {$wide / 2.0}]
    rect metal1 [expr {$x - $half}] [face_start $inst $face] [expr {$x + $half}] $inner
    hop $x $inner $x $outer
    stub $x $outer $y $net $side $wide
}

# Stripe or pad on a face straight to the ring, where both are on the same net
proc tie {inst face x {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    rect metal1 [expr {$x - $half}] [face_start $inst $face] [expr {$x + $half}] [ring_face_y $inst $face]
}

# Stripe to the k-th line on the source/drain side
proc sd {inst x net k side {wide 0.3}} {
    cross $inst sd $x [channel_y $inst sd $k] $net $side $wide
}

# Metal1 strap over every gate contact of a cell
proc strap {inst} {
    set half [expr {max([g $inst l] / 2.0 - 0.02, 0.145)}]
    set y [pad_y $inst]
    set last [expr {[g $inst nf] - 1}]
    rect metal1 [expr {[finger_x $inst 0] - $half}] [expr {$y - 0.115}] \
        [expr {[finger_x $inst $last] + $half}] [expr {$y + 0.115}]
}

# Gate strap straight to a spine at the height of the gate contacts, from the end nearer it
proc gate_wire {inst net side} {
    strap $inst
    if {[trunk_x $side $net] < [g $inst cx]} {
        set x [finger_x $inst 0]
    } else {
        set x [finger_x $inst [expr {[g $inst nf] - 1}]]
    }
    via1 $x [pad_y $inst]
    line $net [pad_y $inst] $side $x
}

# Guard ring straight to a spine, from its side nearer the spine
proc ring_wire {inst net side} {
    set end [expr {[trunk_x $side $net] < [g $inst cx] ? "left" : "right"}]
    via1 [ring_x $inst $end] [ring_y $inst]
    line $net [ring_y $inst] $side [ring_x $inst $end]
}

# Guard ring down or up its left side to a line at y
proc ring_to {inst net y side} {
    set x [ring_x $inst]
    set y0 [expr {[g $inst cy] + [sd_dir $inst] * ([g $inst hh] - 0.6)}]
    stub $x $y0 $y $net $side
}

# BUILD
# A stale GDS must not outlive a failed run of this script
file delete -force build/layout/megcharge_core.gds
load megcharge_core -force
snap internal
drc off

foreach {name device w l units} $feedback_units {
    set unit($name) [list $device $w $l $units]
}

# OTA
# The fold sinks, both cascodes and the top mirror are interdigitated pairs, so that a process
# gradient along a row moves both devices alike. Each row is one generated cell whose fingers
# sit in their own diffusion (doverlap 0), which lets the two devices alternate finger by finger.
# Every PMOS gets its own guard ring and well, tied to its schematic bulk, because lvs compares
# the bulk terminals.
set lvt sky130_fd_pr__pfet_01v8_lvt
set nlvt sky130_fd_pr__nfet_01v8_lvt
make XMTOP1 $lvt w $top_mirror_width l 10 nf 8 m 1 doverlap 0
make XMTOP2 $lvt w $top_mirror_width l 10 nf 8 m 1 doverlap 0
make XMCP $lvt w 2 l 2.5 nf 24 m 1 doverlap 0
make XMTAIL $lvt w 2 l 3 nf 25 m 1
make XMPAIRB $lvt w 6 l 1.2 nf 10 m 1
make XMPAIRA $lvt w 6 l 1.2 nf 10 m 1
make XMCN1 $nlvt w 8 l 16 nf 12 m 1 doverlap 0
make XMCN2 $nlvt w 8 l 16 nf 12 m 1 doverlap 0
foreach row {1 2 3 4 5} {
    make XMSINK$row $nlvt w 8 l 15 nf 10 m 1 doverlap 0
}

# FEEDBACK
# The lvt unit of each half of Rf moves its contacts out (gate_to_diffcont), so that its
# source contact falls on the last contact of the standard units while its gate stays the
# 0.415 um that the LVTN rules ask from their gates. The shared diffusion is then as short
# as those rules allow.
# Their wells are drawn here rather than by the generator, which would extend them under the
# gate contacts and couple vgr and gf to the well through the contact pads.
foreach name {XRA XRB} {
    lassign $unit($name) device w l units
    make $name $device w $w l $l nf $units m 1 guard 0 dev_sub_type ""
    lassign $unit(${name}S) device w l units
    make ${name}S $device w $w l $l nf $units m 1 guard 0 dev_sub_type "" gate_to_diffcont 0.27
}
lassign $unit(XSF1) device w l units
make XSF1 $device w $w l $l nf $units m 1 guard 0
lassign $unit(XSO) device w l units
make XSO $device w $w l $l nf $units m 1 guard 0
# The servo sink's well is drawn here as well, as low as the rules allow, to keep the inn well
# small
lassign $unit(XSK) device w l units
make XSK $device w $w l $l nf $units m 1 guard 0 dev_sub_type ""
foreach name {XGS XSF2} {
    lassign $unit($name) device w l units
    make $name $device w $w l $l nf $units m 1
}
# XSC's contacts sit 0.44 um apart, too close for two metal2 runs over its ring, so the ring
# is drawn wider and each contact leaves sideways first
lassign $unit(XSC) device w l units
make XSC $device w $w l $l nf $units m 1 set_x_to_guard 1.0
# Every follower unit has its own drain and source (doverlap 0), so that gf carries the junction
# of the replica's units on vgr and both halves of Rf run at one VSG when hot, where the drains'
# junctions take a large share of the sink current
lassign $unit(XGF) device w l units
make XGF $device w $w l $l nf $units m 1 doverlap 0
foreach {name side} $feedback_caps {
    set spot [expr {3000 + 40 * [array size cap]}]
    box ${spot}um 0um ${spot}um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    select cell $name
    set b [box values]
    set cap($name) [dict create x0 [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] \
        y0 [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}] \
        hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}] \
        hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]]
}

# PLACEMENT, TOP DOWN
# Rows are left-aligned at x = 0. The left spine sits left of them, outside the input guard.
set spine_x(left) -3.5
set y 0.0

# Top mirror, two rows of alternating fingers, the second row starting on the other device.
# Sources go straight to the vdd ring.
foreach inst {XMTOP1 XMTOP2} first {0 1} {
    put $inst [g $inst hw] [expr {$y - [g $inst hh]}]
    for {set j 0} {$j < 8} {incr j} {
        set out [expr {($j + $first) % 2}]
        tie $inst sd [stripe_x $inst $j left]
        sd $inst [stripe_x $inst $j right] [expr {$out ? "top_out" : "top_ref"}] $out left
    }
    gate_wire $inst mirror left
    ring_wire $inst vdd left
    set y [expr {[channel_y $inst sd 1] - 0.9}]
}

# PMOS cascodes
put XMCP [g XMCP hw] [expr {$y - [g XMCP hh]}]
for {set j 0} {$j < 24} {incr j} {
    set out [expr {$j % 2}]
    sd XMCP [stripe_x XMCP $j left] [expr {$out ? "top_out" : "top_ref"}] $out left
    sd XMCP [stripe_x XMCP $j right] [expr {$out ? "ota_out" : "mirror"}] [expr {2 + $out}] left
}
gate_wire XMCP vbpc left
ring_wire XMCP vdd left
set y [expr {[channel_y XMCP sd 3] - 0.9}]

# Tail, sources and drains alternating in one diffusion
put XMTAIL [g XMTAIL hw] [expr {$y - [g XMTAIL hh]}]
for {set k 0} {$k <= 25} {incr k} {
    if {$k % 2} {
        sd XMTAIL [strip_x XMTAIL $k] tail 0 left
    } else {
        tie XMTAIL sd [strip_x XMTAIL $k]
    }
}
gate_wire XMTAIL vbp left
ring_wire XMTAIL vdd left
set band_top [expr {[channel_y XMTAIL sd 0] - 0.9}]

# INPUT BAND
# Everything on inn lies inside two rings: a p-tap ring at vss, and outside it an n-well ring
# at vdd, which collects the substrate electrons that the inn well would otherwise take.
set y_ntop [expr {$band_top - 0.75}]
set y_ptop [expr {$y_ntop - 1.1}]
set y_vgr [expr {$y_ptop - 0.9}]

# The pair is common-centroid, so that linear gradients of VT and oxide across it cancel in the
# offset: two rows of D A A B B B B A A D and D B B A A A A B B D, sharing their sources on tail.
# The rows face one gate channel, the upper row flipped. Its inn line runs on to the input half
# of Rf, the inner settle switch, the servo's sink and output and Cf's riser, between two vss
# lines. The dummies keep the outer fingers' surroundings like the inner ones'; gate, source and
# drain are on tail, so they are off.
set pair_w [width_of XMPAIRA]
put XMPAIRB [g XMPAIRB hw] [expr {$y_vgr - 2 * $bus_pitch - 0.8 - [g XMPAIRB hh]}] 1
set y_inn [expr {[g XMPAIRB cy] - [g XMPAIRB hh] - 1.6}]
set y_lower_top [expr {$y_inn - 2.4}]
put XMPAIRA [g XMPAIRA hw] [expr {$y_lower_top - [g XMPAIRA hh]}]
set pair_strips(XMPAIRA) {tail tail fold_ref tail fold_out tail fold_out tail fold_ref tail tail}
set pair_strips(XMPAIRB) {tail tail fold_out tail fold_ref tail fold_ref tail fold_out tail tail}
set pair_gates(XMPAIRA) {tail inp inp inn inn inn inn inp inp tail}
set pair_gates(XMPAIRB) {tail inn inn inp inp inp inp inn inn tail}
set gate_line [dict create inn $y_inn inp [expr {$y_inn - 2 * $bus_pitch}]]
foreach inst {XMPAIRA XMPAIRB} shift {-0.3 0.3} {
    foreach net $pair_strips($inst) k {0 1 2 3 4 5 6 7 8 9 10} {
        if {$net eq "tail"} {
            tie $inst sd [strip_x $inst $k]
        } else {
            sd $inst [strip_x $inst $k] $net [lsearch {fold_ref fold_out} $net] left
        }
    }
    # Upper and lower rows reach the channel beside each other on the same contact
    foreach net $pair_gates($inst) j {0 1 2 3 4 5 6 7 8 9} {
        if {$net eq "tail"} {
            tie $inst gate [finger_x $inst $j]
        } else {
            set side [expr {$net eq "inn" ? "none" : "left"}]
            cross $inst gate [expr {[finger_x $inst $j] + $shift}] [dict get $gate_line $net] $net $side
        }
    }
    ring_wire $inst tail left
}

# Inner settle switch below the inn line, flipped, with its gate and both switch lines facing
# away from inn. Its vdiv well is tapped on the far side from the inn contact.
set sf_x [expr {$pair_w + 3.175}]
set sf_y [expr {$y_inn - 2.19}]
put_origin XSF1 $sf_x $sf_y 1
set y_settle [expr {$y_inn - 5 * $bus_pitch}]
set y_vdiv [expr {$y_settle - $bus_pitch}]
set y_sx [expr {$y_vdiv - $bus_pitch}]
well_tap [expr {$sf_x + 0.89}] [expr {$sf_y - 0.03}] [expr {$sf_y + 0.39}]
rect nwell [expr {$sf_x + 0.6}] [expr {$sf_y - 0.53}] [expr {$sf_x + 1.155}] [expr {$sf_y + 0.7}]
stub [expr {$sf_x - 0.32}] [expr {$sf_y + 0.29}] $y_inn inn none
stub [expr {$sf_x + 0.41}] [expr {$sf_y + 0.34}] $y_sx sx right 0.23
stub [expr {$sf_x - 0.05}] [expr {$sf_y - 0.35}] $y_settle settle_n right 0.26
stub [expr {$sf_x + 0.89}] [expr {$sf_y + 0.39}] $y_vdiv vdiv right 0.23

# Halves of Rf in one row above the inn line, the input half on the left in the inn well and the
# output half mirrored in the fb_out well, each tapped at its outer end. Their lvt units face
# each other, so that the midpoint is a 2 um link between a well on inn and one on fb_out, and
# its coupling splits the swing across Rf as its junctions do. A quiet neighbour would hold the
# midpoint still, and at 1 kHz a few fF there already outweigh a half of Rf, which rectifies
# the tone into a drift of the output. vgr and gf leave the row upward from its two ends.
set ra_x [expr {$pair_w + 1.27 + 2.125}]
set rb_x [expr {$ra_x + 6.6}]
set rf_y [expr {$y_inn + 2.29}]
put_origin XRA $ra_x $rf_y
put_origin XRAS [expr {$ra_x + 1.81}] $rf_y
put_origin XRB $rb_x $rf_y
put_origin XRBS [expr {$rb_x - 1.81}] $rf_y
set rf_pad [expr {$rf_y + 0.35}]
foreach x [list [expr {$ra_x - 1.86}] [expr {$rb_x + 1.86}]] {
    well_tap $x [expr {$rf_y - 0.39}] [expr {$rf_y + 0.03}]
}
rect nwell [expr {$ra_x - 2.125}] [expr {$rf_y - 0.63}] [expr {$ra_x + 2.655}] [expr {$rf_y + 0.21}]
rect nwell [expr {$rb_x - 2.655}] [expr {$rf_y - 0.63}] [expr {$rb_x + 2.125}] [expr {$rf_y + 0.21}]
rect metal1 [expr {$ra_x - 1.86}] [expr {$rf_y - 0.39}] [expr {$ra_x - 1.29}] [expr {$rf_y - 0.16}]
rect metal1 [expr {$rb_x + 1.29}] [expr {$rf_y - 0.39}] [expr {$rb_x + 1.86}] [expr {$rf_y - 0.16}]
stub [expr {$ra_x - 1.29}] [expr {$rf_y - 0.29}] $y_inn inn none 0.23
rect metal1 [expr {$ra_x - 1.125}] [expr {$rf_pad - 0.115}] [expr {$ra_x + 2.04}] [expr {$rf_pad + 0.115}]
rect metal1 [expr {$rb_x - 2.04}] [expr {$rf_pad - 0.115}] [expr {$rb_x + 1.125}] [expr {$rf_pad + 0.115}]
hop [expr {$ra_x + 2.33}] [expr {$rf_y - 0.18}] [expr {$rb_x - 2.33}] [expr {$rf_y - 0.18}]
set mid_x [expr {($ra_x + $rb_x) / 2.0}]

# An fb_out plate under the link, reached from the output half's tap below its diffusion,
# gives the midpoint as much coupling to fb_out as it has to the substrate
rect metal1 [expr {$ra_x + 2.63}] [expr {$rf_y - 0.83}] [expr {$rb_x - 2.63}] [expr {$rf_y + 0.24}]
rect metal1 [expr {$rb_x - 2.63}] [expr {$rf_y - 0.83}] [expr {$rb_x + 1.975}] [expr {$rf_y - 0.6}]
rect metal1 [expr {$rb_x + 1.745}] [expr {$rf_y - 0.83}] [expr {$rb_x + 1.975}] [expr {$rf_y - 0.39}]
riser [expr {$ra_x - 0.645}] $rf_pad $y_vgr vgr left

# MIM capacitors. Cf sits right of the output half inside the guard, Cc with the follower
# outside it. Cf's top plate (the kit's first terminal) is inn and its bottom plate fb_out.
# Nothing is drawn under either, so that no line couples into a plate from below.
proc put_cap {name left y bottom_edge} {
    global cap
    set c $cap($name)
    set cx [expr {$left + [dict get $c hw]}]
    if {$bottom_edge} {
        set cy [expr {$y + [dict get $c hh]}]
    } else {
        set cy [expr {$y - [dict get $c hh]}]
    }
    select cell $name
    set dx [grid [expr {$cx - [dict get $c x0]}]]
    set dy [grid [expr {$cy - [dict get $c y0]}]]
    shift $dx $dy
    dict set cap($name) cx [grid $cx]
    dict set cap($name) cy [grid $cy]
}
set cf_x [expr {$rb_x + 2.125 + 1.2}]
put_cap XCF $cf_x [expr {$y_inn + 1.5}] 1
set cf [dict get $cap(XCF) cy]
set cf_top [expr {$cf + [dict get $cap(XCF) hh]}]

# The output half's tap reaches the bottom plate on metal3 from the left
set x [expr {$rb_x + 1.86}]
set y [expr {$rf_y - 0.18}]
via1 $x $y
via2 $x $y
rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$cf_x + 0.5}] [expr {$y + 0.3}]

# inn climbs to Cf's top plate from below its left edge, clear of the bottom plate
set riser_x [expr {$cf_x + 1.4}]
line inn $y_inn none $riser_x
via2 $riser_x $y_inn
via3 $riser_x $y_inn
rect metal4 [expr {$riser_x - 0.3}] [expr {$y_inn - 0.3}] [expr {$riser_x + 0.3}] [expr {$y_inn + 2.6}]

# SERVO SINK AND OUTPUT
# One row right of the inner switch, just below the lower vss line. Both are flipped, so that
# their drains face inn and their gates face away from it. The sink sits in an inn well of its
# own, which is too wide to join the input half's between the pair's and the output half's
# wells. Its gate, source and well tap meet at its source end, and its drain takes the vss line
# above. The output's well on vdd is tapped at its far end, and its sources join under the
# gates and reach the n-well ring.
set servo_y [expr {$y_inn - 1.75}]
set sink_half [expr {[g XSK nf] / 2.0 * [pitch XSK] + 0.145}]
set sink_x [expr {$sf_x + 1.155 + 1.27 + 0.69 + $sink_half}]
put_origin XSK $sink_x $servo_y 1
set sink_source [strip_x XSK 0]
set sink_drain [strip_x XSK 1]
set sink_tap [expr {$sink_source - 0.57}]
well_tap $sink_tap [expr {$servo_y - 0.03}] [expr {$servo_y + 0.39}]
rect nwell [expr {$sink_tap - 0.265}] [expr {$servo_y - 0.24}] [expr {$sink_drain + 0.325}] [expr {$servo_y + 0.6}]
rect metal1 [expr {$sink_tap - 0.115}] [expr {$servo_y - 0.03}] $sink_source [expr {$servo_y + 0.39}]
rect metal1 [expr {$sink_source - 0.115}] [expr {$servo_y - 0.465}] \
    [expr {[finger_x XSK 0] - [g XSK l] / 2.0 + 0.1}] $servo_y
stub $sink_source [expr {$servo_y + 0.29}] $y_inn inn none 0.23
rect metal1 [expr {$sink_drain - 0.115}] [expr {$servo_y + 0.29}] \
    [expr {$sink_drain + 0.115}] [expr {$y_inn - $bus_pitch}]
via1 $sink_drain [expr {$y_inn - $bus_pitch}]

set output_half [expr {[g XSO nf] / 2.0 * [pitch XSO] + 0.145}]
set output_x [expr {$sink_drain + 0.145 + 0.18 + 1.27 + 0.18 + $output_half}]
put_origin XSO $output_x $servo_y 1
set output_drain [strip_x XSO 1]
set first [strip_x XSO 0]
set last [strip_x XSO 2]
set output_tap [expr {$last + 0.57}]
well_tap $output_tap [expr {$servo_y - 0.03}] [expr {$servo_y + 0.39}]
rect nwell [expr {$last + 0.145}] [expr {$servo_y - 0.53}] [expr {$output_tap + 0.265}] [expr {$servo_y + 0.7}]
set rail [expr {$servo_y - 1.1}]
rect metal1 [expr {$first - 0.36}] [expr {$rail - 0.15}] [expr {$first - 0.06}] [expr {$servo_y + 0.39}]
rect metal1 [expr {$last + 0.06}] [expr {$rail - 0.15}] [expr {$output_tap + 0.115}] [expr {$servo_y + 0.39}]
rect metal1 [expr {$first - 0.36}] [expr {$rail - 0.15}] [expr {$output_tap + 0.115}] [expr {$rail + 0.15}]
stub $output_drain [expr {$servo_y + 0.29}] $y_inn inn none 0.23
set pad_half [expr {[g XSO l] / 2.0 - 0.02}]
rect metal1 [expr {[finger_x XSO 0] - $pad_half}] [expr {$servo_y - 0.465}] \
    [expr {[finger_x XSO 1] + $pad_half}] [expr {$servo_y - 0.235}]
via1 [finger_x XSO 1] [expr {$servo_y - 0.35}]
line vsv [expr {$servo_y - 0.35}] right [finger_x XSO 1]

# Guard rings
# The p-tap ring's right side runs 1 um right of Cf and 0.87 um right of the servo output's well
set x_pl -1.0
set x_pr [expr {max($cf_x + 2 * [dict get $cap(XCF) hw] + 1.0, $output_tap + 0.265 + 0.87)}]
set y_pbot [expr {[channel_y XMPAIRA sd 1] - 1.0}]
tap_ring p $x_pl $y_pbot $x_pr $y_ptop
set x_nl [expr {$x_pl - 1.1}]
set x_nr [expr {$x_pr + 1.1}]
set y_nbot [expr {$y_pbot - 1.1}]
tap_ring n $x_nl $y_nbot $x_nr $y_ntop
via1 $x_pl [expr {$y_pbot + 0.45}]
line vss [expr {$y_pbot + 0.45}] left $x_pl
via1 $x_nl [expr {$y_nbot + 0.45}]
line vdd [expr {$y_nbot + 0.45}] left $x_nl

# The servo output's sources reach the n-well ring over the p-tap ring
hop $output_tap $rail $x_nr $rail

# vss lines on both sides of inn, tied to the p-tap ring
set inn_end [expr {max($riser_x, $output_drain)}]
foreach y [list [expr {$y_inn + $bus_pitch}] [expr {$y_inn - $bus_pitch}]] {
    via1 $x_pl $y
    rect metal2 [expr {$x_pl - 0.2}] [expr {$y - 0.2}] [expr {$inn_end + 0.8}] [expr {$y + 0.2}]
}

# gf leaves the output half's gates over Cf to the follower
set y_gf [expr {$cf_top + 0.7}]
riser [expr {$rb_x + 0.645}] $rf_pad $y_gf gf right

# FOLLOWER AND OUTER SWITCHES
# Right of the guard and of the right spine: above the inn line the follower, its sink and Cc,
# all on gf; below it the outer switch and the clamp, on settle_n, sx and vdiv.
set spine_x(right) [expr {$x_nr + 0.42 + 1.5}]
set f_x [expr {[trunk_x right [lindex $spine(right) end]] + 1.8}]

# Follower, one row of units with sources on the left to the ring and drains on the right to gf
put XGF [expr {$f_x + [g XGF hw]}] [expr {$y_gf + 0.8 + [g XGF hh]}]
for {set j 0} {$j < [g XGF nf]} {incr j} {
    tie XGF sd [stripe_x XGF $j left]
    sd XGF [stripe_x XGF $j right] gf 0 right
}
gate_wire XGF gf right
ring_wire XGF fb_out right

# Follower sink below the gf line, flipped
put XGS [expr {$f_x + [g XGS hw]}] [expr {$y_gf - 0.8 - [g XGS hh]}] 1
sd XGS [strip_x XGS 0] gf 0 right
tie XGS sd [strip_x XGS [g XGS nf]]
gate_wire XGS vsink right
ring_wire XGS vss right

# Cc right of the sink, mirrored so that its bottom plate's contact column faces the spine.
# Its top plate climbs to the gf line at its upper right corner.
set cc_x [expr {$f_x + [width_of XGS] + 2.0}]
put_cap XCC $cc_x [expr {$y_gf - 1.6}] 0
select cell XCC
sideways
set cc [dict get $cap(XCC) cy]
set x [expr {$cc_x + 2 * [dict get $cap(XCC) hw] - 1.0}]
rect metal4 [expr {$x - 0.3}] [expr {$cc + 2.0}] [expr {$x + 0.3}] [expr {$y_gf + 0.3}]
via3 $x $y_gf
via2 $x $y_gf
line gf $y_gf right $x

# Outer switch and clamp below the switch lines, flipped. Rings go down to their lines below.
set y_switch [expr {$y_sx - 0.8}]
put XSF2 [expr {$f_x + [g XSF2 hw]}] [expr {$y_switch - [g XSF2 hh]}] 1
put XSC [expr {$f_x + [width_of XSF2] + 1.5 + [g XSC hw]}] [expr {$y_switch - [g XSC hh]}] 1
sd XSF2 [strip_x XSF2 0] sx 0 right
tie XSF2 sd [strip_x XSF2 1]
set y_below [expr {min([g XSF2 cy] - [g XSF2 hh], [g XSC cy] - [g XSC hh]) - 0.8}]
foreach inst {XSF2 XSC} {
    strap $inst
    cross $inst gate [finger_x $inst 0] $y_below settle_n right 0.26
}
ring_to XSF2 fb_out [expr {$y_below - 2 * $bus_pitch}] right
ring_to XSC vss [expr {$y_below - $bus_pitch}] right
set y [expr {[diff_edge XSC] - [sd_dir XSC] * 0.21}]
set outer [expr {[ring_face_y XSC sd] + [face_dir XSC sd] * 0.43}]
foreach k {0 1} net {sx vdiv} dx {-0.45 0.45} {
    set x [expr {[strip_x XSC $k] + $dx}]
    rect metal1 [strip_x XSC $k] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    hop $x $y $x $outer
    stub $x $outer [channel_y XSC sd $k] $net right 0.26
}

set band_bottom [expr {$y_nbot - 0.42 - 0.6}]

# Capacitor plates to the right spine on metal4 from their bottom plates' contact columns
set c $cap(XCF)
set xs [expr {[dict get $c cx] + [dict get $c hw] - 0.5}]
set xt [trunk_x right fb_out]
rect metal4 $xs [expr {$cf - 0.3}] [expr {$xt + 0.3}] [expr {$cf + 0.3}]
via3 $xt $cf
tap_trunk right fb_out $cf
set xs [expr {$cc_x + 0.5}]
rect metal4 [expr {$xt - 0.3}] [expr {$cc - 0.3}] $xs [expr {$cc + 0.3}]
via3 $xt $cc
tap_trunk right fb_out $cc

# NMOS cascodes
set y [expr {$band_bottom - 0.5}]
foreach inst {XMCN1 XMCN2} first {0 1} {
    put $inst [g $inst hw] [expr {$y - [g $inst hh]}]
    for {set j 0} {$j < 12} {incr j} {
        set out [expr {($j + $first) % 2}]
        sd $inst [stripe_x $inst $j left] [expr {$out ? "fold_out" : "fold_ref"}] $out left
        sd $inst [stripe_x $inst $j right] [expr {$out ? "ota_out" : "mirror"}] [expr {2 + $out}] left
    }
    gate_wire $inst vbnc left
    ring_wire $inst vss left
    set y [expr {[channel_y $inst sd 3] - 0.9}]
}

# The right spine's vss trunk lands on the first cascode row's ring
set x [trunk_x right vss]
set y_tie [ring_face_y XMCN1 gate]
via1 $x $y_tie
via2 $x $y_tie
tap_trunk right vss $y_tie

# Fold sinks, five rows of alternating fingers, sources straight to the vss ring
foreach row {1 2 3 4 5} {
    set inst XMSINK$row
    put $inst [g $inst hw] [expr {$y - [g $inst hh]}]
    for {set j 0} {$j < 10} {incr j} {
        set out [expr {($j + $row) % 2}]
        tie $inst sd [stripe_x $inst $j left]
        sd $inst [stripe_x $inst $j right] [expr {$out ? "fold_out" : "fold_ref"}] $out left
    }
    gate_wire $inst vbn left
    ring_wire $inst vss left
    set y [expr {[channel_y $inst sd 1] - 0.9}]
}

# LINES AND TRUNKS
foreach key [array names lines] {
    lassign $key net y side
    lassign $lines($key) a b
    if {$side ne "none"} {
        set t [trunk_x $side $net]
        set a [expr {min($a, $t)}]
        set b [expr {max($b, $t)}]
        via2 $t $y
        tap_trunk $side $net $y
    }
    rect metal2 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
}
foreach key [array names trunks] {
    lassign $key side net
    set ys [lsort -real $trunks($key)]
    set x [trunk_x $side $net]
    rect metal3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    set trunk_end($side,$net) [list $x [lindex $ys 0] [lindex $ys end]]
}

# PORTS
# Each port trunk runs on past its last via, so that its label sits on metal3 alone
foreach side {left right} {
    foreach net $ports($side) {
        lassign $trunk_end($side,$net) x low high
        set end [expr {$side eq "left" ? $low - 1.2 : $high + 1.2}]
        set y [expr {$side eq "left" ? $low : $high}]
        rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $end
        set y [expr {($y + $end) / 2.0}]
        box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        label $net c metal3
    }
}
box [grid [expr {$pair_w + 1.2}]]um [grid $y_inn]um [grid [expr {$pair_w + 1.2}]]um [grid $y_inn]um
label inn c metal2

# INNER NET LABELS
# Named by their path in the schematic, so that the extracted netlist calls it xfb_mid whether
# or not lvs matches. gf is a port of its own, for the benches' probes.
box [grid $mid_x]um [grid [expr {$rf_y - 0.18}]]um [grid $mid_x]um [grid [expr {$rf_y - 0.18}]]um
label xfb.mid c metal2

file mkdir build/layout
select top cell
gds write build/layout/megcharge_core.gds
puts "megcharge_core: [box width] x [box height] internal units"
quit -noprompt
