# rect_ldcf layout
source [file join [pwd] rectifier block.tcl]
rect_block rect_ldcf ldcf
