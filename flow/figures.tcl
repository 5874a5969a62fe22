package require json

lassign $argv work
set stem ihp-sg13g2/sequencer/base
set logs $work/logs/$stem
set reports $work/reports/$stem

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc metrics {file} {
  if {![file readable $file]} { fail "no metrics in $file" }
  set channel [open $file]
  set text [read $channel]
  close $channel
  if {[catch {json::json2dict $text} found]} { fail "$file is not JSON: $found" }
  return $found
}

proc number {metrics key file} {
  if {![dict exists $metrics $key]} { fail "$file has no $key" }
  set value [dict get $metrics $key]
  if {![string is double -strict $value]} { fail "$key in $file reads '$value'" }
  return $value
}

# TIMING
# The flow's final report times both corners in one session, so its worst slacks cover both.
set final $logs/6_report.json
set report [metrics $final]
set setup [number $report finish__timing__setup__ws $final]
set hold [number $report finish__timing__hold__ws $final]

# ELECTRICAL
set electrical 0
foreach check {max_slew max_cap max_fanout} {
  set count [number $report finish__timing__drv__$check $final]
  lappend counts "$check $count"
  incr electrical $count
}

# ROUTING AND ANTENNAS
set routed $logs/5_2_route.json
set route [metrics $routed]
set routing [number $route detailedroute__route__drc_errors $routed]
set antenna [number $route detailedroute__antenna__violating__nets $routed]

# DRC DECK
# The minimal deck also holds the global density and coverage rules, which a block meets only
# once the chip is filled, so those results are listed apart and not counted.
set deck $reports/6_drc.lyrdb
if {![file readable $deck]} { fail "no DRC report $deck" }
set channel [open $deck]
set text [read $channel]
close $channel
if {![regexp {<items>} $text]} { fail "$deck has no items section" }
set rules {}
foreach {- name description} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
  dict set rules $name $description
}
set geometry 0
set density {}
foreach {- rule} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $text] {
  if {![dict exists $rules $rule]} { fail "$deck names an unknown rule $rule" }
  if {[regexp -nocase {density|coverage} [dict get $rules $rule]]} {
    dict incr density $rule
  } else {
    incr geometry
  }
}

puts "flow: route DRC $routing, antenna nets $antenna, [join $counts {, }], deck $geometry"
if {[dict size $density]} { puts "flow: chip density rules not counted: [dict keys $density]" }
puts "setup_ns = $setup"
puts "hold_ns = $hold"
puts "violations = [expr {$routing + $antenna + $electrical + $geometry}]"
