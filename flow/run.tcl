#!/usr/bin/env tclsh
# usage: tclsh flow/run.tcl OUTPUT_FOLDER [TARGET ...]

if {[llength $argv] < 1} {
  puts stderr "usage: tclsh flow/run.tcl OUTPUT_FOLDER \[TARGET ...\]"
  exit 2
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
  puts stderr "run.tcl: FLOW_HOME does not hold the OpenROAD flow's Makefile"
  exit 2
}

set design [file dirname [file normalize [info script]]]
set output [file normalize [lindex $argv 0]]
set targets [lrange $argv 1 end]
if {![llength $targets]} {
  set targets finish
}

# keep every result out of the flow's and the project's trees
set root [file dirname $design]
set in_flow [expr {[string first [file normalize $env(FLOW_HOME)]/ $output/] == 0}]
set in_project [expr {[string first $root/ $output/] == 0 && [string first $root/build/ $output/] != 0}]
if {$in_flow || $in_project} {
  puts stderr "run.tcl: $output lies inside the flow's or the project's sources; give a folder under build/ or elsewhere"
  exit 2
}
file mkdir $output

set env(DESIGN_CONFIG) [file join $design config.mk]
set env(WORK_HOME) $output
set env(FLOW_VARIANT) elaramp
set env(NUM_CORES) 2

# make runs in the output folder, where the tools drop their stray files
cd $output
set status [catch {
  exec make --file=[file join $env(FLOW_HOME) Makefile] {*}$targets >@ stdout 2>@ stderr
} message]
if {$status} {
  puts stderr "run.tcl: the flow failed ($message)"
  exit 1
}
