# Runs one layout driver inside Magic and exits with its status:
#   IMPKIT_DRIVER=cells/NAME.tcl magic -dnull -noconsole -rcfile <kit magicrc> impkit/drive.tcl
# A driver that fails prints its error and leaves Magic with exit status 1, so make stops.
if {[catch {
    lappend auto_path [file join [pwd] impkit]
    package require impkit
    source $env(IMPKIT_DRIVER)
} msg opts]} {
    puts stderr "impkit: $env(IMPKIT_DRIVER) failed: [dict get $opts -errorinfo]"
    exit 1
}
quit -noprompt
