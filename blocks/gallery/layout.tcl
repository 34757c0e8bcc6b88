set root $::env(ANILAY_ROOT)
lappend auto_path [file join $root anilay]
package require anilay

# cell, generator, kind and sizes in um
# Every net is left at the generator's default, which the schematics use.
set gallery {
    row_nfet_least          device_row nfet {-width 0.42 -length 0.5 -fingers 1}
    row_nfet_large          device_row nfet {-width 5 -length 2 -fingers 8}
    row_pfet_least          device_row pfet {-width 0.42 -length 0.5 -fingers 1}
    row_pfet_large          device_row pfet {-width 5 -length 2 -fingers 8}
    pair_one_row            diffpair   nfet {-width 2 -length 1 -fingers 2 -rows 1}
    pair_two_rows           diffpair   nfet {-width 2 -length 1 -fingers 4 -rows 2}
    mirror_nfet_1to1_small  mirror     nfet {-width 1 -length 1 -fingers 2 -ratio 1}
    mirror_nfet_1to2_small  mirror     nfet {-width 1 -length 1 -fingers 2 -ratio 2}
    mirror_nfet_1to4_small  mirror     nfet {-width 1 -length 1 -fingers 2 -ratio 4}
    mirror_nfet_1to1_large  mirror     nfet {-width 4 -length 2 -fingers 2 -ratio 1}
    mirror_nfet_1to2_large  mirror     nfet {-width 4 -length 2 -fingers 2 -ratio 2}
    mirror_nfet_1to4_large  mirror     nfet {-width 4 -length 2 -fingers 2 -ratio 4}
    mirror_pfet_1to1_small  mirror     pfet {-width 1 -length 1 -fingers 2 -ratio 1}
    mirror_pfet_1to2_small  mirror     pfet {-width 1 -length 1 -fingers 2 -ratio 2}
    mirror_pfet_1to4_small  mirror     pfet {-width 1 -length 1 -fingers 2 -ratio 4}
    mirror_pfet_1to1_large  mirror     pfet {-width 4 -length 2 -fingers 2 -ratio 1}
    mirror_pfet_1to2_large  mirror     pfet {-width 4 -length 2 -fingers 2 -ratio 2}
    mirror_pfet_1to4_large  mirror     pfet {-width 4 -length 2 -fingers 2 -ratio 4}
}

# ring cells, each around one device without a ring of its own
# The device has no dummies and so no rail net, and the ring is its only body tie.
set rings {
    ring_nfet nfet
    ring_pfet pfet
}
set ring_device {-width 2 -length 1 -fingers 1 -ring 0 -dummies 0}

file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
foreach {cell generator kind options} $gallery {
    file delete $cell.mag
}
foreach {cell kind} $rings {
    file delete $cell.mag ${cell}_device.mag
}

# draw, save and write each cell
foreach {cell generator kind options} $gallery {
    anilay::$generator -name $cell -kind $kind {*}$options
    load $cell
    save $cell
    gds write [file join $root build gds $cell.gds]
}

foreach {cell kind} $rings {
    set device [anilay::device_row -name ${cell}_device -kind $kind {*}$ring_device]
    anilay::guard_ring -name $cell -kind $kind -around $device
    load ${cell}_device
    save ${cell}_device
    load $cell
    save $cell
    gds write [file join $root build gds $cell.gds]
}

puts "layout written"
quit -noprompt
