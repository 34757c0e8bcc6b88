package ifneeded anilay 0.1 [list apply {{dir} {
    foreach file {units rules checks params shapes guard_ring finger_order device_cell device_row diffpair mirror tgate caparray placement} {
        source [file join $dir $file.tcl]
    }
    package provide anilay 0.1
}} $dir]
