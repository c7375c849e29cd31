# p1v953 bench
source [file join [file dirname [info script]] lib short.tcl]
short::main p1v953 $argv
