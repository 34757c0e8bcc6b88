# device groups of a block's params table, each {kind nfet w 2 l 2 nf 1}

proc anilay::group_value {params group key} {
    if {[catch {dict get $params $group $key} value]} {
        error "params: group $group has no $key"
    }
    return $value
}

proc anilay::group_size {params group} {
    return [dict create width [group_value $params $group w] \
        length [group_value $params $group l] fingers [group_value $params $group nf]]
}

proc anilay::group_ratio {params reference output} {
    return [expr {double([group_value $params $output nf]) / [group_value $params $reference nf]}]
}

proc anilay::same_size {params first second} {
    foreach key {kind w l} {
        if {[group_value $params $first $key] != [group_value $params $second $key]} {
            error "params: $first and $second differ in $key, a mirror needs one device size"
        }
    }
}
