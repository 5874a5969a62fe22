namespace eval netlist {}

# STATEMENTS
# The file's statements, each as {line_number words}: comments (* lines, and ngspice's inline
# comments from a $ or ; after a blank) and blank lines dropped, continuation lines (+) joined
# to the statement they continue, words in lower case.
proc netlist::statements {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[string index [lindex $words 0] 0] eq "+"} {
            if {![llength $found]} {
                error "$path, line $number: a continuation line with nothing to continue"
            }
            set first [string range [lindex $words 0] 1 end]
            set more [expr {$first eq "" ? [lrange $words 1 end] : [list $first {*}[lrange $words 1 end]]}]
            lset found end 1 [concat [lindex $found end 1] $more]
            continue
        }
        lappend found [list $number $words]
    }
    return $found
}
