package ifneeded anilay 0.1 [list apply {{dir} {
    foreach file {rules layout guard_ring device_row diffpair mirror} {
        source [file join $dir $file.tcl]
    }
    package provide anilay 0.1
}} $dir]
