set block tgate_vg
source [file join $::env(ANILAY_ROOT) blocks tgate layout.tcl]
