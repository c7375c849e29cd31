# rect_ldcf figures table tests

package require tcltest 2.5
namespace import -force ::tcltest::*
if {[info commands ::impkit_test::known_miss] eq ""} {
    error "rectable.test runs inside Magic through tests/magic.tcl"
}

source [file join $::impkit_test::root docs rectable.tcl]
set ::rfix [file join $::impkit_test::root tests fixtures rectable]
set ::rcorners {tt_27 ss_0 ff_85}

# Write text to a scratch file and return its path.
proc rt_file {name text} {
    set dir [file join [::tcltest::temporaryDirectory] rectable]
    file mkdir $dir
    set path [file join $dir $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

proc rt_read {name} {
    set f [open [file join $::rfix $name]]; set t [read $f]; close $f
    return $t
}

proc rt_table {report values {sch ""}} {
    set s [expr {$sch eq "" ? {} : [list "RUN-S" $sch]}]
    rectable::table $::rcorners [list "RUN-E" $report $values] $s
}

test rectable-good "every row at every corner, with its margin, the worst and both runs named" -body {
    set t [rt_table [file join $::rfix report.json] [file join $::rfix values.csv] [file join $::rfix schematic.csv]]
    list [regexp -line {^\| ss_0 \| 59.34 \(\+24.34\) \| 59.34 \| -3.05 \(-0.95, missed\) \| -2.90 \|} $t] \
        [regexp -line {^\| worst \| 56.14 \(\+21.14\) at ff_85 \| 56.14 at ff_85 \| -3.05 \(-0.95, missed\) at ss_0 \| -2.90 at ss_0 \|} $t] \
        [regexp -line {^Extracted: RUN-E\. Schematic: RUN-S\.$} $t] \
        [regexp -all -line {^\| (tt_27|ss_0|ff_85) \|} $t]
} -result {1 1 1 3}

test rectable-no-schematic "without a schematic run the table names the extracted run alone" -body {
    set t [rt_table [file join $::rfix report.json] [file join $::rfix values.csv]]
    list [regexp -line {^Extracted: RUN-E\.$} $t] [string match *schematic* $t]
} -result {1 0}

test rectable-worst-order "the worst of unequal values, in both orders, for either sense of bound" -body {
    list [rectable::worst {a 1.0 b 2.0} most] [rectable::worst {b 2.0 a 1.0} most] \
        [rectable::worst {a 1.0 b 2.0} least] [rectable::worst {b 2.0 a 1.0} least]
} -result {{b 2.0} {b 2.0} {a 1.0} {a 1.0}}

test rectable-margin-edge "a value on its bound is met, one just past it is missed, for both senses" -body {
    list [rectable::cell -4.0 [rectable::margin -4.0 most -4]] [rectable::cell -3.999 [rectable::margin -3.999 most -4]] \
        [rectable::cell 8.0 [rectable::margin 8.0 least 8]] [rectable::cell 7.999 [rectable::margin 7.999 least 8]]
} -result {{-4.00 (+0.00)} {-4.00 (-0.001, missed)} {8.00 (+0.00)} {8.00 (-0.001, missed)}}

test rectable-worst-moves "values whose worst corner moves make the report's worst disagree, which fails" -body {
    set v [string map {pce_peak,tt_27,59.81 pce_peak,tt_27,50.00} [rt_read values.csv]]
    rt_table [file join $::rfix report.json] [rt_file moved.csv $v]
} -returnCodes error -match glob -result {*pce_peak: the report's worst is 56.14 at ff_85, the values' 50.00 at tt_27*}

test rectable-worst-both-orders "the same two corners' values swapped: the worst follows the value" -body {
    set v [string map {p_1v,tt_27,-3.53 p_1v,tt_27,-3.05 p_1v,ss_0,-3.05 p_1v,ss_0,-3.53} [rt_read values.csv]]
    set r [string map {"at most -4) at ss_0" "at most -4) at tt_27"} [rt_read report.json]]
    set t [rt_table [rt_file swapped.json $r] [rt_file swapped.csv $v]]
    regexp -line {\| -3.05 \(-0.95, missed\) at tt_27 \|} $t
} -result 1

test rectable-missing-corner "a row missing one corner fails" -body {
    set v [regsub -line {^span_25,ff_85,.*\n} [rt_read values.csv] {}]
    rt_table [file join $::rfix report.json] [rt_file nocorner.csv $v]
} -returnCodes error -match glob -result {*has no span_25 at ff_85*}

test rectable-missing-schematic-corner "a schematic run missing one corner fails" -body {
    set v [regsub -line {^pce_peak,ss_0,.*\n} [rt_read schematic.csv] {}]
    rt_table [file join $::rfix report.json] [file join $::rfix values.csv] [rt_file nosch.csv $v]
} -returnCodes error -match glob -result {*has no pce_peak at ss_0*}

test rectable-missing-row "a report without one of the rows fails" -body {
    set r [regsub -line {^.*"name": "span_25".*\n} [rt_read report.json] {}]
    rt_table [rt_file norow.json $r] [file join $::rfix values.csv]
} -returnCodes error -match glob -result {*has no row span_25*}

test rectable-garbled-report "a report cut short is not read" -body {
    set r [string range [rt_read report.json] 0 200]
    rt_table [rt_file cut.json $r] [file join $::rfix values.csv]
} -returnCodes error -match glob -result {*is not a JSON report*}

test rectable-garbled-row "a row whose worst is no number fails" -body {
    set r [string map {"\"56.14 % (at least 35)" "\"5x.14 % (at least 35)"} [rt_read report.json]]
    rt_table [rt_file badnum.json $r] [file join $::rfix values.csv]
} -returnCodes error -match glob -result {*row pce_peak: can't read*}

test rectable-garbled-values "a value that is no number fails" -body {
    set v [string map {span_25,ss_0,10.64 span_25,ss_0,1o.64} [rt_read values.csv]]
    rt_table [file join $::rfix report.json] [rt_file badval.csv $v]
} -returnCodes error -match glob -result {*row span_25 at ss_0 has no number*}

test rectable-values-header "a values file without signoff's header fails" -body {
    set v [string map {row,where,value,unit,netlist row,value} [rt_read values.csv]]
    rt_table [file join $::rfix report.json] [rt_file nohead.csv $v]
} -returnCodes error -match glob -result {*does not start with signoff's values header*}

test rectable-no-file "a report that is not there fails" -body {
    rt_table [file join $::rfix no_such.json] [file join $::rfix values.csv]
} -returnCodes error -match glob -result {*no such file*}

test rectable-splice "the generated part between the markers is replaced, the rest kept" -body {
    set doc [rt_file doc.md "# Guide\n\ntext\n$rectable::begin\nold\n$rectable::end\n\nafter\n"]
    rectable::splice $doc "| new |\n"
    set f [open $doc]; set t [read $f]; close $f
    list [string match "*text\n$rectable::begin\n<!-- generated by*\n| new |\n$rectable::end\n\nafter\n" $t] [string match *old* $t]
} -result {1 0}

test rectable-splice-no-markers "a document without the markers fails" -body {
    rectable::splice [rt_file plain.md "# Guide\n"] "| new |\n"
} -returnCodes error -match glob -result {*has no*section*}

file delete -force [file join [::tcltest::temporaryDirectory] rectable]
cleanupTests
