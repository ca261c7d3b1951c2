package require Tcl 8.6

namespace eval plot {
    variable width 640
    variable height 400
    variable area {left 76 right 616 top 38 bottom 336}
    variable font DejaVu-Sans
    variable colours {#1f77b4 #ff7f0e #2ca02c #9467bd #8c564b #17becf}
    variable limit_colour #d62728
    variable mark_colour #707070
    variable prefixes {-12 p -9 n -6 \u00b5 -3 m 0 {} 3 k 6 M 9 G}
}

# NUMBERS

proc plot::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Parsed from text, so each power of ten is the nearest double to it
proc plot::power {exponent} {
    return [expr {double("1e$exponent")}]
}

# AXES

# Powers of ten from the one at or below low to the one at or above high
proc plot::decades {low high} {
    if {$low <= 0 || $high <= 0} {
        error "a log axis cannot hold $low to $high"
    }
    set first [expr {int(floor(log10($low) + 1e-9))}]
    set last [expr {int(ceil(log10($high) - 1e-9))}]
    if {$last <= $first} {
        set last [expr {$first + 1}]
    }
    set values [list]
    for {set exponent $first} {$exponent <= $last} {incr exponent} {
        lappend values [power $exponent]
    }
    return $values
}

# Smallest step of 1, 2 or 5 times a power of ten that cuts span into at most count parts
proc plot::linear_step {span {count 8}} {
    set raw [expr {double($span) / $count}]
    set exponent [expr {int(floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * [power $exponent]}]
        if {$step >= $raw * (1.0 - 1e-9)} {
            return $step
        }
    }
}

# Nearest of 1, 2 or 5 times a power of ten below (floor) or above (ceil) a positive value
proc plot::snap {value direction} {
    set exponent [expr {int(floor(log10($value) + 1e-9))}]
    set steps [lmap factor {1 2 5 10} {expr {$factor * [power $exponent]}}]
    if {$direction eq "floor"} {
        foreach step [lreverse $steps] {
            if {$step <= $value * (1.0 + 1e-9)} {
                return $step
            }
        }
    }
    foreach step $steps {
        if {$step >= $value * (1.0 - 1e-9)} {
            return $step
        }
    }
}

# Axis from the range of the values, or over range exactly when it is given
proc plot::axis {scale values {range {}}} {
    set values [concat $values $range]
    if {[llength $values] == 0} {
        error "no values for the axis"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "axis value is not a number: '$value'"
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    switch -- $scale {
        log {
            if {$low <= 0} {
                error "non-positive value $low on a log axis"
            }
            set decades [decades $low $high]
            if {[llength $range] == 2} {
                lassign $range low high
            } elseif {[llength $decades] <= 3} {
                set low [snap $low floor]
                set high [snap $high ceil]
            } else {
                set low [lindex $decades 0]
                set high [lindex $decades end]
            }
            if {$high <= $low} {
                error "empty log axis from $low to $high"
            }

            # Fewer than three decades read better with 2 and 5 labelled too
            set labelled {1}
            if {[llength $decades] <= 3} {
                set labelled {1 2 5}
            }
            set ticks [list]
            set minor [list]
            foreach decade $decades {
                foreach factor {1 2 3 4 5 6 7 8 9} {
                    set value [expr {$factor * $decade}]
                    if {$value < $low * (1.0 - 1e-9) || $value > $high * (1.0 + 1e-9)} {
                        continue
                    }
                    if {$factor in $labelled} {
                        lappend ticks $value
                    } else {
                        lappend minor $value
                    }
                }
            }
            return [dict create scale log low $low high $high ticks $ticks minor $minor]
        }
        linear {
            if {[llength $range] == 2} {
                lassign $range low high
            } elseif {$high == $low} {
                set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
                set low [expr {$low - $pad}]
                set high [expr {$high + $pad}]
            }
            if {$high <= $low} {
                error "empty linear axis from $low to $high"
            }
            set step [linear_step [expr {$high - $low}]]
            if {[llength $range] == 2} {
                set first [expr {int(ceil($low / $step - 1e-9))}]
                set last [expr {int(floor($high / $step + 1e-9))}]
            } else {
                set first [expr {int(floor($low / $step + 1e-9))}]
                set last [expr {int(ceil($high / $step - 1e-9))}]
                set low [expr {$first * $step}]
                set high [expr {$last * $step}]
            }
            set ticks [list]
            for {set i $first} {$i <= $last} {incr i} {
                lappend ticks [expr {$i * $step}]
            }
            return [dict create scale linear low $low high $high ticks $ticks minor {} step $step]
        }
        default {
            error "unknown axis scale '$scale' (linear or log)"
        }
    }
}

# Pixel of a value on an axis drawn from pixel first (at low) to pixel last (at high)
proc plot::pixel {axis value first last} {
    set low [dict get $axis low]
    set high [dict get $axis high]
    if {![is_number $value]} {
        error "value is not a number: '$value'"
    }
    if {[dict get $axis scale] eq "log"} {
        if {$value <= 0} {
            error "non-positive value $value on a log axis"
        }
        set position [expr {log10($value / $low) / log10($high / $low)}]
    } else {
        set position [expr {($value - $low) / double($high - $low)}]
    }
    return [expr {$first + $position * ($last - $first)}]
}

# 10 mHz as 10m, 20 kHz as 20k
proc plot::si_label {value} {
    variable prefixes
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value)) + 1e-9))}]
    set group [expr {max(-12, min(9, int(floor($exponent / 3.0)) * 3))}]
    set mantissa [expr {$value / [power $group]}]
    return "[format %.3g $mantissa][dict get $prefixes $group]"
}

proc plot::tick_label {axis value} {
    if {[dict get $axis scale] eq "log"} {
        return [si_label $value]
    }
    set decimals [expr {max(0, -int(floor(log10([dict get $axis step]) + 1e-9)))}]
    set text [format %.${decimals}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# DRAWING

proc plot::option {spec key default} {
    if {[dict exists $spec $key]} {
        return [dict get $spec $key]
    }
    return $default
}

proc plot::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plot::point {x y} {
    return [format %.1f,%.1f $x $y]
}

# Checks every series and returns them with a colour each
proc plot::checked_series {spec} {
    variable colours
    if {![dict exists $spec series] || [llength [dict get $spec series]] == 0} {
        error "no series to draw"
    }
    set checked [list]
    set index 0
    foreach series [dict get $spec series] {
        foreach key {name xs ys} {
            if {![dict exists $series $key]} {
                error "a series has no $key"
            }
        }
        set name [dict get $series name]
        set xs [dict get $series xs]
        set ys [dict get $series ys]
        if {[llength $xs] == 0} {
            error "series $name is empty"
        }
        if {[llength $xs] != [llength $ys]} {
            error "series $name has [llength $xs] x values and [llength $ys] y values"
        }
        foreach axis {x y} values [list $xs $ys] {
            set scale [option $spec ${axis}_scale linear]
            foreach value $values {
                if {![is_number $value]} {
                    error "series $name has a $axis value that is not a number: '$value'"
                }
                if {$scale eq "log" && $value <= 0} {
                    error "series $name has a non-positive $axis value $value on a log axis"
                }
            }
        }
        if {![dict exists $series colour]} {
            dict set series colour [lindex $colours [expr {$index % [llength $colours]}]]
        }
        if {![dict exists $series style]} {
            dict set series style line
        }
        if {[dict get $series style] ni {line points}} {
            error "series $name has style '[dict get $series style]' (line or points)"
        }
        lappend checked $series
        incr index
    }
    return $checked
}

# Draws an x-y chart into a PNG file. The spec is a dict of title, x_label, y_label,
# x_scale and y_scale (linear or log), optional x_range and y_range, series (dicts of
# name, xs, ys and optional colour and style line or points), limits (horizontal, a
# list of {value label ?place?} with place such as {left below}), marks (vertical, a
# list of {value label}) and legend (top, bottom, top_left, top_right, bottom_left or
# bottom_right).
proc plot::chart {path spec} {
    variable width
    variable height
    variable area
    variable font
    variable limit_colour
    variable mark_colour

    set all_series [checked_series $spec]
    set limits [option $spec limits {}]
    set marks [option $spec marks {}]
    set xs [concat {*}[lmap series $all_series {dict get $series xs}]]
    set ys [concat {*}[lmap series $all_series {dict get $series ys}]]
    set ys [concat $ys [lmap limit $limits {lindex $limit 0}]]
    set x_axis [axis [option $spec x_scale linear] $xs [option $spec x_range {}]]
    set y_axis [axis [option $spec y_scale linear] $ys [option $spec y_range {}]]
    dict with area {}
    set mvg [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"]

    # GRID
    lappend mvg "fill none" "stroke-width 1"
    foreach {key colour} {minor #ececec ticks #cfcfcf} {
        lappend mvg "stroke $colour"
        foreach value [dict get $x_axis $key] {
            set x [pixel $x_axis $value $left $right]
            lappend mvg "line [point $x $top] [point $x $bottom]"
        }
        foreach value [dict get $y_axis $key] {
            set y [pixel $y_axis $value $bottom $top]
            lappend mvg "line [point $left $y] [point $right $y]"
        }
    }
    lappend mvg "stroke #404040" "rectangle $left,$top $right,$bottom"

    # TICK LABELS
    lappend mvg "stroke none" "fill #202020" "font $font" "font-size 11" "text-anchor middle"
    foreach value [dict get $x_axis ticks] {
        set x [pixel $x_axis $value $left $right]
        lappend mvg "text [point $x [expr {$bottom + 15}]] [quote [tick_label $x_axis $value]]"
    }
    lappend mvg "text-anchor end"
    foreach value [dict get $y_axis ticks] {
        set y [pixel $y_axis $value $bottom $top]
        lappend mvg "text [point [expr {$left - 6}] [expr {$y + 4}]] [quote [tick_label $y_axis $value]]"
    }

    # TITLE AND AXIS LABELS
    lappend mvg "text-anchor middle" "font-size 12"
    lappend mvg "text [point [expr {($left + $right) / 2.0}] [expr {$bottom + 36}]] [quote [option $spec x_label {}]]"
    lappend mvg "push graphic-context" "translate [point 20 [expr {($top + $bottom) / 2.0}]]" "rotate -90"
    lappend mvg "text 0,0 [quote [option $spec y_label {}]]" "pop graphic-context"
    lappend mvg "font-size 14" "text [point [expr {$width / 2.0}] 24] [quote [option $spec title {}]]"

    # MARKS AND LIMITS
    lappend mvg "push defs" "push clip-path \"area\"" "push graphic-context" \
        "rectangle $left,$top $right,$bottom" "pop graphic-context" "pop clip-path" "pop defs"
    lappend mvg "font-size 10"
    foreach mark $marks {
        lassign $mark value label
        set x [pixel $x_axis $value $left $right]
        if {$x < $left - 0.5 || $x > $right + 0.5} {
            continue
        }
        lappend mvg "stroke $mark_colour" "stroke-dasharray 3 3" "line [point $x $top] [point $x $bottom]"
        lappend mvg "stroke-dasharray none" "stroke none" "fill $mark_colour" "text-anchor start"
        lappend mvg "text [point [expr {$x + 3}] [expr {$top + 12}]] [quote $label]"
    }
    foreach limit $limits {
        lassign $limit value label place
        set y [pixel $y_axis $value $bottom $top]
        lappend mvg "stroke $limit_colour" "stroke-width 1.2" "stroke-dasharray 7 4" \
            "line [point $left $y] [point $right $y]" "stroke-width 1"
        lappend mvg "stroke-dasharray none" "stroke none" "fill $limit_colour"
        if {"left" in $place} {
            lappend mvg "text-anchor start"
            set x [expr {$left + 4}]
        } else {
            lappend mvg "text-anchor end"
            set x [expr {$right - 4}]
        }
        if {"below" in $place} {
            set y [expr {$y + 12}]
        } else {
            set y [expr {$y - 4}]
        }
        lappend mvg "text [point $x $y] [quote $label]"
    }

    # SERIES
    lappend mvg "push graphic-context" "clip-path url(#area)"
    foreach series $all_series {
        set colour [dict get $series colour]
        set points [lmap x [dict get $series xs] y [dict get $series ys] {
            point [pixel $x_axis $x $left $right] [pixel $y_axis $y $bottom $top]
        }]
        if {[dict get $series style] eq "line"} {
            lappend mvg "fill none" "stroke $colour" "stroke-width 1.8" "stroke-linejoin round"
            if {[llength $points] == 1} {
                lappend mvg "line [lindex $points 0] [lindex $points 0]"
            } else {
                lappend mvg "polyline [join $points { }]"
            }
        } else {
            lappend mvg "fill $colour" "stroke #202020" "stroke-width 1"
            foreach point $points {
                lassign [split $point ,] x y
                lappend mvg "circle $point [point [expr {$x + 4}] $y]"
            }
        }
    }
    lappend mvg "pop graphic-context"

    # LEGEND
    set rows [llength $all_series]
    set longest [tcl::mathfunc::max {*}[lmap series $all_series {string length [dict get $series name]}]]
    set box_width [expr {$longest * 6.2 + 42}]
    set box_height [expr {$rows * 16 + 8}]
    switch -- [option $spec legend top_right] {
        top {set x0 [expr {($left + $right - $box_width) / 2.0}]; set y0 [expr {$top + 8}]}
        bottom {set x0 [expr {($left + $right - $box_width) / 2.0}]; set y0 [expr {$bottom - 8 - $box_height}]}
        top_left {set x0 [expr {$left + 8}]; set y0 [expr {$top + 8}]}
        top_right {set x0 [expr {$right - 8 - $box_width}]; set y0 [expr {$top + 8}]}
        bottom_left {set x0 [expr {$left + 8}]; set y0 [expr {$bottom - 8 - $box_height}]}
        bottom_right {set x0 [expr {$right - 8 - $box_width}]; set y0 [expr {$bottom - 8 - $box_height}]}
        default {error "unknown legend place '[dict get $spec legend]'"}
    }
    lappend mvg "fill white" "stroke #a0a0a0" "stroke-width 1" \
        "rectangle [point $x0 $y0] [point [expr {$x0 + $box_width}] [expr {$y0 + $box_height}]]"
    lappend mvg "font-size 11" "text-anchor start"
    set y [expr {$y0 + 12}]
    foreach series $all_series {
        set colour [dict get $series colour]
        if {[dict get $series style] eq "line"} {
            lappend mvg "fill none" "stroke $colour" "stroke-width 1.8" \
                "line [point [expr {$x0 + 8}] $y] [point [expr {$x0 + 28}] $y]"
        } else {
            lappend mvg "fill $colour" "stroke #202020" "stroke-width 1" \
                "circle [point [expr {$x0 + 18}] $y] [point [expr {$x0 + 22}] $y]"
        }
        lappend mvg "stroke none" "fill #202020" \
            "text [point [expr {$x0 + 34}] [expr {$y + 4}]] [quote [dict get $series name]]"
        set y [expr {$y + 16}]
    }

    render [join $mvg \n] $path
}

# Draws the MVG text with ImageMagick. convert can leave a file behind when it fails,
# so the output is removed on any error.
proc plot::render {mvg path} {
    file mkdir [file dirname $path]
    set channel [file tempfile drawing megcharge-plot.mvg]
    try {
        fconfigure $channel -encoding utf-8
        puts $channel $mvg
        close $channel
        if {[catch {exec convert mvg:$drawing +dither -colors 128 -strip PNG8:$path} message]} {
            file delete $path
            error "convert failed on $path: $message"
        }
        set channel [open $path rb]
        set magic [read $channel 8]
        close $channel
        if {$magic ne "\x89PNG\r\n\x1a\n"} {
            file delete $path
            error "convert wrote no PNG to $path"
        }
    } finally {
        catch {close $channel}
        file delete $drawing
    }
    return $path
}
