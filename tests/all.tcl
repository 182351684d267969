set here [file dirname [file normalize [info script]]]

# tcltest exits 0 with failed or skipped cases, so each file runs in its own tclsh and its
# summary line is read. A file that prints no summary has crashed and counts as failed.
set total 0
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output -> count passed skipped failed]} {
        puts "$name: no tcltest summary, so the file did not finish"
        exit 1
    }
    if {$status || $failed > 0 || $skipped > 0 || $passed != $count || $count == 0} {
        puts "$name: $failed failed, $skipped skipped of $count"
        exit 1
    }
    incr total $count
}
puts "all tests passed: $total cases"
