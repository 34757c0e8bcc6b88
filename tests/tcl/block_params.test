source [file join [file dirname [info script]] .. lib.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay

set params {
    bias    {kind nfet w 2 l 2 nf 1}
    tail    {kind nfet w 2 l 2 nf 8}
    pmirror {kind pfet w 1.25 l 2.4 nf 2}
    pout    {kind pfet w 1.25 l 2.4 nf 1}
    short   {kind nfet w 2 l 1.5 nf 1}
    broken  {kind nfet w 2 nf 1}
}

case size_of_group {
    set size [anilay::group_size $params pmirror]
    expect {$size eq {width 1.25 length 2.4 fingers 2}} "size $size"
}
case ratio_both_ways {
    expect_near [anilay::group_ratio $params bias tail] 8.0 1e-12 "tail to bias"
    expect_near [anilay::group_ratio $params pmirror pout] 0.5 1e-12 "pout to pmirror"
}
case same_size_passes {
    anilay::same_size $params bias tail
    anilay::same_size $params tail bias
}
case same_size_differs {
    expect_error {anilay::same_size $params bias short} "*bias and short differ in l*"
    expect_error {anilay::same_size $params short bias} "*short and bias differ in l*"
    expect_error {anilay::same_size $params bias pmirror} "*differ in kind*"
}
case missing_value {
    expect_error {anilay::group_size $params broken} "*group broken has no l"
    expect_error {anilay::group_ratio $params bias nothere} "*group nothere has no nf"
}

finish
