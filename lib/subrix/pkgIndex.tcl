# Package index for subrix
package ifneeded subrix 0.1 [list source [file join $dir subrix.tcl]]
