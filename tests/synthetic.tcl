# Writers of small waveform tables in the layout of ngspice's wrdata, for the reduction tests.
namespace eval synthetic {}

proc synthetic::write {path names rows} {
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}
