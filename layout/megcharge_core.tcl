# FEEDBACK NETWORK UNITS
# One line per element, so that a unit count or a W/L changes here alone. Chains (XRA, XRB,
# XGS) are drawn as one diffusion with a contact between units, XGF as two halves in parallel.
set feedback_units {
    XRA  sky130_fd_pr__pfet_01v8     0.42 1    3
    XRB  sky130_fd_pr__pfet_01v8     0.42 1    3
    XGF  sky130_fd_pr__pfet_01v8     0.42 1    20
    XGS  sky130_fd_pr__nfet_01v8     0.42 1.5  10
    XSF1 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1
    XSF2 sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 1
    XSC  sky130_fd_pr__nfet_01v8     0.42 0.15 1
}
set feedback_caps {
    XCF 6.74
    XCC 7
}
set feedback_diodes {
    XDG 10 9
}

# SPINES
# Vertical metal3 trunks, one a net. Every row reaches them on a metal2 line at its own height.
set spine(left) {vdd vss tail fold_ref fold_out mirror ota_out top_ref top_out vbp vbpc vbn vbnc inp}
set spine(right) {fb_out gf sx vgr vdiv vsink settle_n vss}
set ports(left) {vdd vss inp ota_out vbp vbpc vbn vbnc}
set ports(right) {fb_out vgr vdiv vsink settle_n}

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

# Moves the selection by dx, dy
proc shift {dx dy} {
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
}

# DEVICES
# A generated cell is centred on its origin. Offsets below are those of the kit's generator
# with gate contacts on one side only (topc 1, botc 0) and a guard ring with metal1 on its
# left side; the nfet cells report a bounding box 0.055 um larger than their drawn layers.

# Each new cell starts at its own spot, because Magic drops a second use of a cell placed
# exactly over a first one.
proc make {inst device args} {
    global geo
    set spot [expr {1000 + 40 * [array size geo]}]
    box ${spot}um 0um ${spot}um 0um
    magic::gencell sky130::$device $inst {*}$args topc 1 botc 0 guard 1 viagl 100
    select cell $inst
    set b [box values]
    set kind [expr {[string match *pfet* $device] ? "p" : "n"}]
    set trim [expr {$kind eq "p" ? 0.0 : 0.055}]
    set params [dict create {*}$args]
    set geo($inst) [dict create kind $kind \
        w [dict get $params w] l [dict get $params l] nf [dict get $params nf] \
        overlap [expr {[dict exists $params doverlap] ? [dict get $params doverlap] : 1}] \
        x0 [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] \
        y0 [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}] \
        hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0 - $trim}] \
        hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0 - $trim}] \
        cx 0 cy 0 flip 0]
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

proc ring_x {inst} {
    return [expr {[g $inst cx] - [g $inst hw] + ([g $inst kind] eq "p" ? 0.265 : 0.21)}]
}

proc ring_y {inst} {
    return [abs_y $inst [expr {0.6 - [g $inst hh]}]]
}

# Height of the k-th metal2 line beside a cell, on its source/drain side or its gate side
proc channel_y {inst side k} {
    global bus_pitch
    set dir [sd_dir $inst]
    set step [expr {0.6 + $k * $bus_pitch}]
    if {$side eq "sd"} {
        return [expr {[g $inst cy] + $dir * ([g $inst hh] + $step)}]
    }
    return [expr {[g $inst cy] - $dir * ([g $inst hh] + $step)}]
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

# Stripe to the k-th line on the source/drain side
proc sd {inst x net k side {wide 0.3}} {
    set y0 [expr {[diff_edge $inst] - [sd_dir $inst] * 0.1}]
    stub $x $y0 [channel_y $inst sd $k] $net $side $wide
}

# Stripe to a line at a given height
proc sd_to {inst x net y side {wide 0.3}} {
    set y0 [expr {[diff_edge $inst] - [sd_dir $inst] * 0.1}]
    stub $x $y0 $y $net $side $wide
}

# Metal1 strap over every gate contact of a cell
proc strap {inst} {
    set half [expr {max([g $inst l] / 2.0 - 0.02, 0.145)}]
    set y [pad_y $inst]
    set last [expr {[g $inst nf] - 1}]
    rect metal1 [expr {[finger_x $inst 0] - $half}] [expr {$y - 0.115}] \
        [expr {[finger_x $inst $last] + $half}] [expr {$y + 0.115}]
}

# Gate strap straight to a spine at the height of the gate contacts
proc gate_wire {inst net side} {
    strap $inst
    if {$side eq "left"} {
        set x [finger_x $inst 0]
    } else {
        set x [finger_x $inst [expr {[g $inst nf] - 1}]]
    }
    via1 $x [pad_y $inst]
    line $net [pad_y $inst] $side $x
}

# Guard ring straight to a spine
proc ring_wire {inst net side} {
    via1 [ring_x $inst] [ring_y $inst]
    line $net [ring_y $inst] $side [ring_x $inst]
}

# Guard ring down or up its metal1 side to a line at y
proc ring_to {inst net y side} {
    set x [ring_x $inst]
    set y0 [expr {[g $inst cy] + [sd_dir $inst] * ([g $inst hh] - 0.6)}]
    stub $x $y0 $y $net $side
}

# p-tap ring with local interconnect
proc ptap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psd [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect locali [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psc [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psc [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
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
make XMTOP1 $lvt w 1.1 l 10 nf 8 m 1 doverlap 0
make XMTOP2 $lvt w 1.1 l 10 nf 8 m 1 doverlap 0
make XMCP $lvt w 2 l 2.5 nf 24 m 1 doverlap 0
make XMTAIL $lvt w 2 l 3 nf 25 m 1
make XMPAIRB $lvt w 6 l 1.2 nf 10 m 1
make XMPAIRA $lvt w 6 l 1.2 nf 10 m 1
make XMCN1 $nlvt w 8 l 16 nf 12 m 1 doverlap 0
make XMCN2 $nlvt w 8 l 16 nf 12 m 1 doverlap 0
foreach row {1 2 3 4 5} {
    make XMSINK$row $nlvt w 2 l 15 nf 10 m 1 doverlap 0
}

# FEEDBACK
foreach name {XRA XRB XGS XSF1 XSF2 XSC} {
    lassign $unit($name) device w l units
    make $name $device w $w l $l nf $units m 1
}
lassign $unit(XGF) device w l units
make XGF1 $device w $w l $l nf [expr {($units + 1) / 2}] m 1
make XGF2 $device w $w l $l nf [expr {$units / 2}] m 1
foreach {name w l} $feedback_diodes {
    box 4000um 0um 4000um 0um
    magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 $name w $w l $l
    select cell $name
    set b [box values]
    set diode($name) [dict create x0 [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] \
        y0 [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}] \
        hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0 - 0.055}] \
        hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0 - 0.055}] l $l]
}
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
# Rows are left-aligned at x = 0. The left spine sits left of them.
set spine_x(left) -2.0
set y 0.0

# Top mirror, two rows of alternating fingers, the second row starting on the other device
foreach inst {XMTOP1 XMTOP2} first {0 1} {
    put $inst [g $inst hw] [expr {$y - [g $inst hh]}]
    for {set j 0} {$j < 8} {incr j} {
        set out [expr {($j + $first) % 2}]
        sd $inst [stripe_x $inst $j left] vdd 0 left
        sd $inst [stripe_x $inst $j right] [expr {$out ? "top_out" : "top_ref"}] [expr {1 + $out}] left
    }
    gate_wire $inst mirror left
    ring_wire $inst vdd left
    set y [expr {[channel_y $inst sd 2] - 0.9}]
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
    sd XMTAIL [strip_x XMTAIL $k] [expr {$k % 2 ? "tail" : "vdd"}] [expr {$k % 2}] left
}
gate_wire XMTAIL vbp left
ring_wire XMTAIL vdd left
set band_top [expr {[channel_y XMTAIL sd 1] - 0.9}]

# INPUT BAND
# The pair is common-centroid, so that linear gradients of VT and oxide across it cancel in the
# offset: two rows of D A A B B B B A A D and D B B A A A A B B D, sharing their sources on tail.
# The rows face one gate channel (tail, inn, inp), the upper row flipped, and the channel's inn
# line runs straight on to the input half of Rf, the settle switch and Cf. The dummies keep the
# outer fingers' surroundings like the inner ones'; gate, source and drain are on tail, so
# they are off.
set pair_h [height_of XMPAIRA]
set above [expr {0.8 + 0.6 + $pair_h + 0.6 + 2 * $bus_pitch + 1.3}]
set y_inn [expr {$band_top - $above}]
put XMPAIRB [g XMPAIRB hw] [expr {$y_inn + 1.4 + [g XMPAIRB hh]}] 1
put XMPAIRA [g XMPAIRA hw] [expr {$y_inn - 1.4 - [g XMPAIRA hh]}]
set pair_strips(XMPAIRA) {tail tail fold_ref tail fold_out tail fold_out tail fold_ref tail tail}
set pair_strips(XMPAIRB) {tail tail fold_out tail fold_ref tail fold_ref tail fold_out tail tail}
set pair_gates(XMPAIRA) {tail inp inp inn inn inn inn inp inp tail}
set pair_gates(XMPAIRB) {tail inn inn inp inp inp inp inn inn tail}
set gate_line [dict create tail [expr {$y_inn + 0.8}] inn $y_inn inp [expr {$y_inn - 0.8}]]
foreach inst {XMPAIRA XMPAIRB} shift {-0.3 0.3} {
    foreach net $pair_strips($inst) k {0 1 2 3 4 5 6 7 8 9 10} {
        sd $inst [strip_x $inst $k] $net [lsearch {tail fold_ref fold_out} $net] left
    }
    # Upper and lower rows reach the channel beside each other on the same contact
    foreach net $pair_gates($inst) j {0 1 2 3 4 5 6 7 8 9} {
        set side [expr {$net eq "inn" ? "none" : "left"}]
        stub [expr {[finger_x $inst $j] + $shift}] [pad_y $inst] [dict get $gate_line $net] $net $side
    }
    ring_wire $inst tail left
}
set pair_right [expr {[width_of XMPAIRA]}]

# Input half of Rf above the inn line, settle switch below it, flipped. Their lines run right
# between the two MIM capacitors, which keeps the switching lines out from under the plates.
# The midpoint of Rf runs between inn and fb_out, whose coupling splits the swing across Rf
# as its junctions do. A quiet neighbour would hold the midpoint still, and at 1 kHz a few fF
# there already outweigh a half of Rf, which rectifies the tone into a drift of the output.
set gap [dict create fb_out 1.6 mid 0.8 inn 0 vgr -0.8 sx -1.6 vdiv -2.4 gf -3.2 vss -4.0 gs1 -4.8 settle_n -5.6]
proc gap_y {net} {
    global gap y_inn
    return [expr {$y_inn + [dict get $gap $net]}]
}
set col_x [expr {$pair_right + 1.6}]
put XRA [expr {$col_x + [g XRA hw]}] [expr {[gap_y fb_out] + 0.8 + [g XRA hh]}]
put XSF1 [expr {$col_x + [g XRA hw]}] [expr {[gap_y settle_n] - 0.8 - [g XSF1 hh]}] 1
set chain [g XRA nf]
sd_to XRA [strip_x XRA 0] inn [gap_y inn] none
sd_to XRA [strip_x XRA $chain] mid [gap_y mid] none
ring_to XRA inn [gap_y inn] none
strap XRA
stub [finger_x XRA [expr {$chain - 1}]] [pad_y XRA] [gap_y vgr] vgr right
sd_to XSF1 [strip_x XSF1 0] inn [gap_y inn] none
sd_to XSF1 [strip_x XSF1 1] sx [gap_y sx] right
ring_to XSF1 vdiv [gap_y vdiv] right
set x [finger_x XSF1 0]
via1 $x [pad_y XSF1]
rect metal2 [expr {$x - 0.2}] [expr {[pad_y XSF1] - 0.2}] [expr {$x + 0.2}] [gap_y settle_n]
line settle_n [gap_y settle_n] right $x
set guard_right [expr {$col_x + [width_of XRA] + 1.0}]

# Guard ring around the pair, the input half of Rf and the settle switch. It collects substrate
# current near inn, which has no DC path but Rf. No line but settle_n switches inside it.
set guard_top [expr {[channel_y XMPAIRB sd 2] + 1.0}]
set guard_bottom [expr {[channel_y XMPAIRA sd 2] - 1.0}]
set guard_left -1.0
ptap_ring $guard_left $guard_bottom $guard_right $guard_top
rect mcon [expr {$guard_left - 0.085}] [expr {$guard_bottom - 0.085}] [expr {$guard_left + 0.085}] [expr {$guard_bottom + 0.3}]
rect metal1 [expr {$guard_left - 0.2}] [expr {$guard_bottom - 0.2}] [expr {$guard_left + 0.2}] [expr {$guard_bottom + 0.4}]
via1 $guard_left [expr {$guard_bottom + 0.1}]
line vss [expr {$guard_bottom + 0.1}] left $guard_left

# MIM capacitors, Cf above the gap and Cc below it. Cf's top plate (the kit's first terminal)
# is inn and its bottom plate fb_out. Nothing is drawn under either, so that no line couples
# into a plate from below.
# The output half of Rf sits just outside the guard ring, next to the input half, so that the
# midpoint between them stays a few um long.
set rb_x [expr {$guard_right + 1.0}]
set cap_x [expr {$rb_x + [width_of XRB] + 3.5}]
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
put_cap XCF $cap_x [expr {[gap_y fb_out] + 0.9}] 1
put_cap XCC $cap_x [expr {[gap_y settle_n] - 0.9}] 0

# inn climbs to Cf's top plate left of the capacitor, clear of the bottom plate
set x [expr {$cap_x - 1.8}]
line inn [gap_y inn] none $x
via2 $x [gap_y inn]
via3 $x [gap_y inn]
set ycf [dict get $cap(XCF) cy]
rect metal4 [expr {$x - 0.3}] [expr {[gap_y inn] - 0.3}] [expr {$x + 0.3}] [expr {$ycf + 0.5}]
rect metal4 [expr {$x - 0.3}] [expr {$ycf - 0.5}] [expr {$cap_x + 1.2}] [expr {$ycf + 0.5}]

# Remaining feedback devices right of the capacitors: above the gap the output half of Rf with
# the outer switch and, higher, the follower; below it the follower sink, the clamp and the
# sink's leakage diode
set f_x [expr {$cap_x + 2 * [dict get $cap(XCC) hw] + 3.0}]
put XRB [expr {$rb_x + [g XRB hw]}] [expr {[gap_y fb_out] + 0.8 + [g XRB hh]}]
put XSF2 [expr {$f_x + [g XSF2 hw]}] [g XRB cy]
set chain [g XRB nf]
sd_to XRB [strip_x XRB 0] fb_out [gap_y fb_out] right
sd_to XRB [strip_x XRB $chain] mid [gap_y mid] none
ring_to XRB fb_out [gap_y fb_out] right
sd_to XSF2 [strip_x XSF2 0] sx [gap_y sx] right
sd_to XSF2 [strip_x XSF2 1] fb_out [gap_y fb_out] right
ring_to XSF2 fb_out [gap_y fb_out] right
strap XRB
set x [finger_x XRB [expr {$chain - 1}]]
# down to the gap line, so that gf does not run under Cf
stub $x [pad_y XRB] [gap_y gf] gf right
stub [finger_x XSF2 0] [pad_y XSF2] [channel_y XRB gate 1] settle_n right

set y_follow [expr {[channel_y XRB gate 1] + 0.6 + 2 * $bus_pitch + [g XGF1 hh]}]
put XGF1 [expr {$f_x + [g XGF1 hw]}] $y_follow
put XGF2 [expr {$f_x + [width_of XGF1] + 1.5 + [g XGF2 hw]}] $y_follow
foreach inst {XGF1 XGF2} {
    for {set k 0} {$k <= [g $inst nf]} {incr k} {
        set net [expr {$k % 2 ? "gf" : "fb_out"}]
        sd $inst [strip_x $inst $k] $net [expr {$k % 2}] right
    }
    ring_to $inst fb_out [channel_y $inst sd 0] right
    strap $inst
    set x [finger_x $inst [expr {[g $inst nf] - 1}]]
    stub $x [pad_y $inst] [channel_y $inst gate 0] gf right
}

put XGS [expr {$f_x + [g XGS hw]}] [expr {[gap_y settle_n] - 0.8 - [g XGS hh]}] 1
put XSC [expr {$f_x + [width_of XGS] + 1.5 + [g XSC hw]}] [g XGS cy] 1
set chain [g XGS nf]
sd_to XGS [strip_x XGS 0] gf [gap_y gf] right
sd_to XGS [strip_x XGS $chain] vss [gap_y vss] right
ring_to XGS vss [gap_y vss] right
strap XGS
stub [finger_x XGS [expr {$chain - 1}]] [pad_y XGS] [channel_y XGS gate 0] vsink right
sd_to XSC [strip_x XSC 0] sx [gap_y sx] right 0.26
sd_to XSC [strip_x XSC 1] vdiv [gap_y vdiv] right 0.26
ring_to XSC vss [gap_y vss] right
stub [finger_x XSC 0] [pad_y XSC] [channel_y XGS gate 1] settle_n right

# Leakage diode on the sink's first node, its cathode plate reached from the gs1 line
sd_to XGS [strip_x XGS 1] gs1 [gap_y gs1] none
set d $diode(XDG)
set diode_x [grid [expr {[g XSC cx] + [g XSC hw] + 1.5 + [dict get $d hw]}]]
set diode_y [grid [expr {[g XSC cy] + [g XSC hh] - [dict get $d hh]}]]
select cell XDG
set mx [grid [expr {$diode_x - [dict get $d x0]}]]
set my [grid [expr {$diode_y - [dict get $d y0]}]]
shift $mx $my
stub $diode_x [expr {$diode_y + [dict get $d l] / 2.0 - 0.5}] [gap_y gs1] gs1 none

set f_right [expr {max([g XGF2 cx] + [g XGF2 hw], [g XSF2 cx] + [g XSF2 hw], $diode_x + [dict get $d hw])}]
set spine_x(right) [expr {$f_right + 2.0}]

# Capacitor plates to the right spine on metal4: the bottom plates' contact column (right
# side of the cell) for fb_out, Cc's top plate from below its cell for gf
foreach name {XCF XCC} {
    set c $cap($name)
    set xs [expr {[dict get $c cx] + [dict get $c hw] - 0.5}]
    set xt [trunk_x right fb_out]
    rect metal4 $xs [expr {[dict get $c cy] - 0.3}] [expr {$xt + 0.3}] [expr {[dict get $c cy] + 0.3}]
    via3 $xt [dict get $c cy]
    tap_trunk right fb_out [dict get $c cy]
}
set c $cap(XCC)
set xg [expr {[dict get $c cx] - 1.0}]
set yg [expr {[dict get $c cy] - [dict get $c hh] - 0.8}]
rect metal4 [expr {$xg - 0.3}] $yg [expr {$xg + 0.3}] [expr {[dict get $c cy] - 1.0}]
rect metal4 [expr {$xg - 0.3}] [expr {$yg - 0.3}] [expr {[trunk_x right gf] + 0.3}] [expr {$yg + 0.3}]
via3 [trunk_x right gf] $yg
tap_trunk right gf $yg

set band_bottom [expr {min($guard_bottom - 0.6, [channel_y XGS gate 1] - 0.6, $yg - 0.6, \
    [dict get $cap(XCC) cy] - [dict get $cap(XCC) hh] - 1.0, $diode_y - [dict get $d hh] - 1.0)}]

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

# Fold sinks, five rows of alternating fingers
foreach row {1 2 3 4 5} {
    set inst XMSINK$row
    put $inst [g $inst hw] [expr {$y - [g $inst hh]}]
    for {set j 0} {$j < 10} {incr j} {
        set out [expr {($j + $row) % 2}]
        sd $inst [stripe_x $inst $j left] vss 0 left
        sd $inst [stripe_x $inst $j right] [expr {$out ? "fold_out" : "fold_ref"}] [expr {1 + $out}] left
    }
    gate_wire $inst vbn left
    ring_wire $inst vss left
    set y [expr {[channel_y $inst sd 2] - 0.9}]
}

# The right spine's vss trunk lands on the first sink row's vss line
set y_vss [channel_y XMSINK1 sd 0]
line vss $y_vss right [trunk_x right vss]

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
box [grid [expr {$pair_right + 0.6}]]um [grid $y_inn]um [grid [expr {$pair_right + 0.6}]]um [grid $y_inn]um
label inn c metal2

file mkdir build/layout
select top cell
gds write build/layout/megcharge_core.gds
puts "megcharge_core: [box width] x [box height] internal units"
quit -noprompt
