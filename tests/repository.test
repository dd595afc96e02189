# Tests of the repository's own files

source [file join [file dirname [info script]] setup.tcl]

# Read a file of the repository
proc repository_text {args} {
    set channel [open [file join $::project_root {*}$args] r]
    set text [read $channel]
    close $channel
    return $text
}

puts "repository tests: leftovers and ignored files"

test repository-1.1 {the package folder holds Tcl sources only} -body {
    set others {}
    foreach path [lsort [glob -directory [file join $::project_root lib subrix] *]] {
        if {[file extension $path] ne ".tcl"} {
            lappend others [file tail $path]
        }
    }
    set others
} -result {}

test repository-1.2 {git ignores the leftovers of applying a patch} -body {
    set lines [split [repository_text .gitignore] \n]
    list [expr {"*.orig" in $lines}] [expr {"*.rej" in $lines}]
} -result {1 1}

puts "repository tests: the README"

test repository-2.1 {the README shows the cornerHBT line that a deck loads before a written view} -body {
    set text [repository_text README.md]
    list [regexp {\n\.lib /opt/pdk/ihp-sg13g2/libs\.tech/ngspice/models/cornerHBT\.lib hbt_typ\n} $text] \
        [regexp {Undefined parameter \[vbic_cje\]} $text]
} -result {1 1}

test repository-2.2 {the README names signoff and its only passing verdict} -body {
    set text [repository_text README.md]
    list [regexp {`signoff`} $text] [regexp {SIGNOFF PASS} $text]
} -result {1 1}

cleanupTests
