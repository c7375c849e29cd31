# peak953 bench
source [file join [file dirname [info script]] lib short.tcl]
short::main peak953 $argv
