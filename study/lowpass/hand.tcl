set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root blocks check_params.tcl]

set capacitors {ca cb c1 c4 c5 c6}

proc positive {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value] && $value > 0}
}

proc read_units {path} {
    global capacitors
    set params [check_params::read_dict $path]

    set units [dict create]
    foreach name $capacitors {
        if {![dict exists $params $name]} {
            error "$path has no capacitor $name"
        }
        set group [dict get $params $name]
        if {[catch {dict exists $group units} found] || !$found} {
            error "$path: capacitor $name has no units"
        }
        set value [dict get $group units]
        if {![positive $value]} {
            error "$path: units of $name must be a positive number, got '$value'"
        }
        dict set units $name $value
    }
    return $units
}

# coefficients of out / vin = gain z^-1 / (a - b z^-1 + c z^-2) and of
# v1 / vin = -v1_gain (a - c z^-1) / (a - b z^-1 + c z^-2)
proc filter {units} {
    dict with units {}
    set loop [expr {double($c4) * $c5 / $ca}]
    dict create a [expr {double($cb) + $c6}] b [expr {2.0 * $cb + $c6 - $loop}] c [expr {double($cb)}] \
        loop $loop gain [expr {double($c1) * $c4 / $ca}] v1_gain [expr {double($c1) / $ca}]
}

# |a - b z^-1 + c z^-2|^2 at z = exp(i w), written in x = 1 - cos w. Every
# term past the loop term is then small at low frequency instead of a
# difference of large ones, whose rounding would show as peaking.
proc squared_denominator {filter w} {
    dict with filter {}
    set x [expr {2 * sin($w / 2) ** 2}]
    expr {$loop ** 2 + 2 * $x * ($b * ($a + $c) - 4 * $a * $c) + 4 * $a * $c * $x ** 2}
}

proc angle {clock frequency} {
    expr {2 * acos(-1) * $frequency / $clock}
}

proc out_gain {filter clock frequency} {
    expr {[dict get $filter gain] / sqrt([squared_denominator $filter [angle $clock $frequency]])}
}

proc v1_gain {filter clock frequency} {
    set w [angle $clock $frequency]
    dict with filter {}
    expr {$v1_gain * sqrt((($a - $c) ** 2 + 4 * $a * $c * sin($w / 2) ** 2) / [squared_denominator $filter $w])}
}

# H(1) with its sign, the denominator at z = 1 being a - b + c, the loop term
proc dc_gain {filter} {
    expr {[dict get $filter gain] / [dict get $filter loop]}
}

# largest magnitude of the poles, the roots of a z^2 - b z + c
proc pole_radius {filter} {
    dict with filter {}
    set discriminant [expr {$b * $b - 4 * $a * $c}]
    if {$discriminant < 0} {
        return [expr {sqrt($c / $a)}]
    }
    set offset [expr {sqrt($discriminant)}]
    expr {max(abs($b + $offset), abs($b - $offset)) / (2 * $a)}
}

proc grid {high} {
    set points 4000
    set frequencies {}
    for {set i 0} {$i < $points} {incr i} {
        lappend frequencies [expr {$high * $i / ($points - 1)}]
    }
    return $frequencies
}

# largest value of a command over 0..high, as {value frequency}
proc peak {command high} {
    set frequencies [grid $high]
    set best 0
    set largest -1
    set i 0
    foreach frequency $frequencies {
        set value [{*}$command $frequency]
        if {$value > $largest} {
            set largest $value
            set best $i
        }
        incr i
    }
    set best_frequency [lindex $frequencies $best]

    # golden section between the neighbours of the best grid point
    set low [lindex $frequencies [expr {max($best - 1, 0)}]]
    set high [lindex $frequencies [expr {min($best + 1, [llength $frequencies] - 1)}]]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_value [{*}$command $left]
    set right_value [{*}$command $right]
    while {$high - $low > 1e-9 * $high} {
        if {$left_value < $right_value} {
            set low $left
            set left $right
            set left_value $right_value
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_value [{*}$command $right]
        } else {
            set high $right
            set right $left
            set right_value $left_value
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_value [{*}$command $left]
        }
    }
    set middle [expr {($low + $high) / 2}]
    set value [{*}$command $middle]
    if {$value > $largest} {
        return [list $value $middle]
    }
    return [list $largest $best_frequency]
}

# lowest frequency up to high where the command falls below level, or
# nothing where it never does
proc falls_below {command level high} {
    set previous 0.0
    foreach frequency [grid $high] {
        if {[{*}$command $frequency] < $level} {
            set low $previous
            set high $frequency
            while {$high - $low > 1e-3} {
                set middle [expr {($low + $high) / 2}]
                if {[{*}$command $middle] < $level} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return [expr {($low + $high) / 2}]
        }
        set previous $frequency
    }
    return {}
}

proc figures {units clock} {
    set filter [filter $units]
    set radius [pole_radius $filter]
    if {$radius >= 1} {
        error "H(z) is unstable, a pole lies at |z| = [format %.6g $radius]"
    }
    set dc [dc_gain $filter]

    set nyquist [expr {$clock / 2.0}]
    set out [list out_gain $filter $clock]
    set corner [falls_below $out [expr {$dc / sqrt(2)}] $nyquist]
    if {$corner eq ""} {
        error "the response stays within 3 dB of its dc gain up to [format %.6g [expr {$nyquist / 1e3}]] kHz"
    }
    lassign [peak $out $nyquist] out_peak
    lassign [peak [list v1_gain $filter $clock] $nyquist] v1_peak
    set peaking [expr {$out_peak > $dc ? 20 * log10($out_peak / $dc) : 0.0}]

    return [dict create dc_gain $dc f3db_khz [expr {$corner / 1e3}] peaking_db $peaking \
        atten_100k_db [expr {20 * log10($dc / [out_gain $filter $clock 100e3])}] \
        v1_over_out [expr {$v1_peak / $out_peak}]]
}

proc main {arguments} {
    global root capacitors
    set path [file join $root blocks lowpass params.tcl]
    set clock 1e6
    set overrides [dict create]
    for {set i 0} {$i < [llength $arguments]} {incr i 2} {
        set option [lindex $arguments $i]
        set name [string range $option 2 end]
        if {$option ni {--params --clock} && !([string match --* $option] && $name in $capacitors)} {
            error "unknown option '$option'"
        }
        if {$i + 1 == [llength $arguments]} {
            error "option $option needs a value"
        }
        set value [lindex $arguments $i+1]
        if {$option eq "--params"} {
            set path $value
            continue
        }
        if {![positive $value]} {
            error "$option must be a positive number, got '$value'"
        }
        if {$option eq "--clock"} {
            set clock $value
        } else {
            dict set overrides $name $value
        }
    }

    set units [dict merge [read_units $path] $overrides]
    dict for {name value} [figures $units $clock] {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "hand.tcl: $message"
        exit 1
    }
}
