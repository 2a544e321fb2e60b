# Test set-up
package require tcltest
namespace import ::tcltest::*
set ::root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::root lib]
package require ovenwire
set ::cases [file join $::root tests cases]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
