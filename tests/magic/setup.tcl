# Shared by the layout tests: tcltest, the layout package and the devices
# that make builds

# Magic leaves its own command line in ::argv, and tcltest would take it
# for tcltest options, so we hand tcltest an empty one
set ::argv {}
set ::argc 0
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require ufrez::layout
set ufrez::devices::device_dir [file join $root build devices]
