namespace eval anilay {
    variable scale 200
}

proc anilay::internal_units {value} {
    variable scale
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    set scaled [expr {$value * $scale}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        error "$value um is off the 0.005 um grid"
    }
    return $rounded
}

proc anilay::um {value} {
    variable scale
    return [expr {double($value) / $scale}]
}

proc anilay::um_list {values} {
    set result {}
    foreach value $values {
        lappend result [um $value]
    }
    return $result
}
