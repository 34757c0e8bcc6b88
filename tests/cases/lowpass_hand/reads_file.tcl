set channel [open blocks/lowpass/params.tcl]
set params [read $channel]
