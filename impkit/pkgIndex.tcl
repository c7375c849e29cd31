package ifneeded impkit 0.1 [list apply {{dir} {
    foreach f {impkit rules route mos well cap res hbt block} {
        source [file join $dir $f.tcl]
    }
    package provide impkit 0.1
}} $dir]
