# rect_sb layout
source [file join [pwd] rectifier block.tcl]
rect_block rect_sb sb
