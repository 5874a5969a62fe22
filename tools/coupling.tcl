source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval coupling {
    variable scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
}

# VALUES
# A plain float, or one followed by a SPICE scale letter (f p n u m a, either case). Anything
# else, hexadecimal, meg, nan and inf included, is no capacitance.
proc coupling::farads {text} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$} $text -> number suffix]
        || ![dict exists $scales [string tolower $suffix]]} {
        error "'$text' is not a number"
    }
    set value [expr {double($number) * [dict get $scales [string tolower $suffix]]}]
    if {!($value < Inf)} {
        error "'$text' is not a finite capacitance"
    }
    if {$value < 0} {
        error "'$text' is a negative capacitance"
    }
    return $value
}

# The cell's block, .subckt line to .ends, as a dict: nets (every net on any of its lines, each
# to 1) and links (net to a dict of the nets it couples to, each to the sum in farads, both ways).
proc coupling::read_cell {path cell} {
    set inside 0
    set seen 0
    set nets [dict create]
    set links [dict create]
    foreach statement [netlist::statements $path] {
        lassign $statement number words
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                if {$seen} {
                    error "$path, line $number: cell $cell is defined twice"
                }
                set inside 1
                set seen 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        dict set nets $word 1
                    }
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
        } elseif {[string index $head 0] eq "c"} {
            if {[llength $words] != 4} {
                error "$path, line $number: capacitor $head has [llength $words] fields where 4 are read (name, two nets, value)"
            }
            lassign $words name one two value
            if {[catch {farads $value} farads]} {
                error "$path, line $number: capacitor $name: $farads"
            }
            dict set nets $one 1
            dict set nets $two 1
            if {$one ne $two} {
                dict set links $one $two [expr {[between $links $one $two] + $farads}]
                dict set links $two $one [expr {[between $links $two $one] + $farads}]
            }
        } elseif {[string index $head 0] ne "."} {
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    dict set nets $word 1
                }
            }
        }
    }
    if {!$seen} {
        error "$path holds no cell $cell"
    }
    if {$inside} {
        error "$path: cell $cell has no .ends"
    }
    return [dict create nets $nets links $links]
}

proc coupling::between {links one two} {
    if {[dict exists $links $one $two]} {
        return [dict get $links $one $two]
    }
    return 0.0
}

# ARGUMENTS
# PAIRS as a dict: order (the pairs as given, each {a b}) and partner (each listed net to the
# other half of its pair). A net in two pairs would have two mirror images, so it is refused.
proc coupling::partners {pairs} {
    if {[catch {llength $pairs}]} {
        error "PAIRS '$pairs' is not a Tcl list"
    }
    if {![llength $pairs]} {
        error "PAIRS lists no pair"
    }
    set order {}
    set partner [dict create]
    foreach entry [string tolower $pairs] {
        if {![regexp {^([^:\s]+):([^:\s]+)$} $entry -> a b]} {
            error "PAIRS entry '$entry' is not written a:b"
        }
        if {$a eq $b} {
            error "PAIRS entry '$entry' pairs a net with itself"
        }
        foreach net [list $a $b] {
            if {[dict exists $partner $net]} {
                error "PAIRS entry '$entry': $net is already in a pair"
            }
        }
        dict set partner $a $b
        dict set partner $b $a
        lappend order [list $a $b]
    }
    return [dict create order $order partner $partner]
}

proc coupling::switching_nets {switching} {
    if {[catch {llength $switching}]} {
        error "SWITCHING '$switching' is not a Tcl list"
    }
    return [lsort -unique [string tolower $switching]]
}

proc coupling::require {cell nets what path name} {
    foreach net $nets {
        if {![dict exists $cell nets $net]} {
            error "$what $net is on no line of cell $name in $path"
        }
    }
}

# REDUCTION
# One net n against the pair (a, b): the capacitance onto a, the net it is held to and that
# net's capacitance onto b, in aF. A net that is half of a pair itself is held to its mirror
# image, C(n, a) against C(n', b), and any other net to C(n, b). Only capacitor lines count, so
# a cap_cmim instance adds nothing, and nor does a capacitor between a and b.
proc coupling::difference {links partner a b net} {
    set mirror [expr {[dict exists $partner $net] ? [dict get $partner $net] : $net}]
    set onto_a [expr {[between $links $net $a] * 1e18}]
    set onto_b [expr {[between $links $mirror $b] * 1e18}]
    return [dict create net $net mirror $mirror onto_a $onto_a onto_b $onto_b \
        af [expr {abs($onto_a - $onto_b)}]]
}

# The worst of the given nets; a and b themselves are left out. Ties go to the first name in
# sorted order, so the answer depends on neither the file's order nor the arguments'.
proc coupling::worst {links partner a b nets} {
    set worst [dict create net "" mirror "" onto_a 0.0 onto_b 0.0 af 0.0]
    foreach net [lsort -unique $nets] {
        if {$net eq $a || $net eq $b} {
            continue
        }
        set found [difference $links $partner $a $b $net]
        if {[dict get $found af] > [dict get $worst af]} {
            set worst $found
        }
    }
    return $worst
}

# Every net that couples to anything, with the partners of the paired ones: any other net
# couples to neither half and gives 0.
proc coupling::candidates {links partner} {
    set nets [dict keys $links]
    foreach net [dict keys $links] {
        if {[dict exists $partner $net]} {
            lappend nets [dict get $partner $net]
        }
    }
    return $nets
}

# One dict a pair: a, b, all (the worst over every net) and, when SWITCHING is given,
# switching (the worst over those nets).
proc coupling::reduce {path name pairs switching} {
    set pairing [partners $pairs]
    set switching [switching_nets $switching]
    set cell [read_cell $path $name]
    set partner [dict get $pairing partner]
    require $cell [dict keys $partner] "pair net" $path $name
    require $cell $switching "switching net" $path $name

    set links [dict get $cell links]
    set everything [candidates $links $partner]
    set results {}
    foreach pair [dict get $pairing order] {
        lassign $pair a b
        set result [dict create a $a b $b all [worst $links $partner $a $b $everything]]
        if {[llength $switching]} {
            dict set result switching [worst $links $partner $a $b $switching]
        }
        lappend results $result
    }
    return $results
}

# REPORT
proc coupling::origin {worst a b} {
    if {[dict get $worst net] eq ""} {
        return "from no net"
    }
    set text [format "from %s (%.2f aF onto %s, " [dict get $worst net] [dict get $worst onto_a] $a]
    if {[dict get $worst mirror] ne [dict get $worst net]} {
        append text "[dict get $worst mirror] "
    }
    return [append text [format "%.2f aF onto %s)" [dict get $worst onto_b] $b]]
}

proc coupling::figure_name {parts} {
    return [regsub -all {[^a-z0-9_]} [join $parts _] _]
}

# The readable lines (no "=" in them), then the figures as "name = number".
proc coupling::report {path name pairs switching} {
    set name [string tolower $name]
    set results [reduce $path $name $pairs $switching]
    set lines {}
    set figures {}
    foreach result $results {
        set a [dict get $result a]
        set b [dict get $result b]
        set all [dict get $result all]
        set line [format "%s %s/%s: largest difference %.2f aF %s" $name $a $b [dict get $all af] [origin $all $a $b]]
        lappend figures [format "%s = %.3f" [figure_name [list $name $a $b af]] [dict get $all af]]
        if {[dict exists $result switching]} {
            set worst [dict get $result switching]
            append line [format "; switching nets %.2f aF" [dict get $worst af]]
            if {[dict get $worst net] ne ""} {
                append line " from [dict get $worst net]"
            }
            lappend figures [format "%s = %.3f" [figure_name [list $name $a $b switching af]] [dict get $worst af]]
        }
        lappend lines $line
    }
    return [concat $lines $figures]
}

proc coupling::main {path name pairs switching} {
    foreach line [report $path $name $pairs $switching] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh coupling.tcl NETLIST CELL PAIRS SWITCHING"
        exit 2
    }
    if {[catch {coupling::main {*}$::argv} message]} {
        puts stderr "coupling: $message"
        exit 1
    }
}
