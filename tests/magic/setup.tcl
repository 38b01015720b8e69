# Shared by the layout tests: tcltest, the layout package and the devices
# that make builds

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require ufrez::layout
set ufrez::devices::device_dir [file join $root build devices]
