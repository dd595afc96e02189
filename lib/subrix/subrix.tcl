# Subrix package loader

package require Tcl 8.6
package require math::complexnumbers
package require math::linearalgebra
package require math::optimize
package require sha256
package require csv

namespace eval ::subrix {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable version 0.1
}

# Load the files floor by floor
foreach step {text ydata regress geometry kit network deck pool compliance substrate ladder playback scaling table
        write commands flow} {
    source [file join [file dirname [info script]] $step.tcl]
}
unset step

package provide subrix $::subrix::version
