# Floor check of the package sources
#
# Usage: tclsh tests/floor_check.tcl ?FOLDER?
#
# Every Tcl file of the package stands on a floor. A file may refer to the
# namespaces of lower floors, and to those of its own floor that its row
# lists before it. The check reads every .tcl file of FOLDER, judges each
# reference to a ::subrix::NAME namespace and exits 1 when any reference is
# refused or cannot be judged.

set root [file dirname [file dirname [file normalize [info script]]]]

# Floor table, lowest floor first, files in calling order
set floor_table {
    1 {text}
    2 {ydata regress geometry}
    3 {kit network}
    4 {deck}
    5 {pool}
    6 {compliance substrate ladder playback scaling table}
    7 {roundoff write}
    8 {commands}
    9 {flow}
}

# Files that load the package and stand outside the floors
set loader_files {subrix.tcl pkgIndex.tcl}

# Variables of the package root that the loader sets
set root_variables {home version}

# Index the table
#
# Each stem maps to its floor and its place in the row.
set places {}
set table_order {}
foreach {floor stems} $floor_table {
    set position 0
    foreach stem $stems {
        dict set places $stem [list $floor $position]
        lappend table_order $stem
        incr position
    }
}

# Print the verdict and leave
proc finish {passed text} {
    if {$passed} {
        puts "floors: PASS, $text"
        exit 0
    }
    puts "floors: FAIL, $text"
    exit 1
}

# Give a count with its noun
proc plural {count noun} {
    if {$count == 1} {
        return "1 $noun"
    }
    return "$count ${noun}s"
}

# Find the references of one line
#
# Gives a list of references, each a dict with the target as written, the
# stem (empty when the name cannot be read), how the name is unreadable, the
# verb for a message and whether a further namespace separator follows the
# stem. Both ::subrix::NAME and the relative subrix::NAME count, because Tcl
# resolves the relative form from the global namespace as well. A longer
# name such as ::other::subrix::NAME is another namespace and is left alone.
proc line_references {line} {
    set found {}
    foreach match [regexp -all -indices -inline {subrix::} $line] {
        set start [lindex $match 0]
        set before [string range $line 0 [expr {$start - 1}]]

        # Skip a longer identifier or a namespace nested elsewhere
        if {[regexp {[A-Za-z0-9_]$} $before]} {
            continue
        }
        if {[regexp {([A-Za-z0-9_]?)(:+)$} $before -> owner colons]} {
            if {[string length $colons] < 2 || $owner ne ""} {
                continue
            }
            set start [expr {$start - [string length $colons]}]
            set before [string range $line 0 [expr {$start - 1}]]
        }

        # Read the name and the two characters after it
        set name_start [expr {[lindex $match 1] + 1}]
        regexp -start $name_start {\A:*([A-Za-z0-9_]*)((?:::+[A-Za-z0-9_]+)*)(:*)} $line \
            whole stem tail separator
        set name_end [expr {$name_start + [string length $whole]}]
        set next [string index $line $name_end]
        set after [string index $line [expr {$name_end + 1}]]
        set written [string trimright [string range $line $start [expr {$name_end - 1}]] :]

        # Refuse a name that substitution builds or extends
        #
        # A dollar sign, a bracket or a backslash escape that can make a
        # letter right after the stem would change the namespace name.
        set unreadable ""
        if {$tail eq "" && $separator eq ""} {
            if {$next in {$ [}} {
                set unreadable "builds"
            } elseif {$next eq "\\" && [regexp {[xuU0-7]} $after]} {
                set unreadable "builds"
            }
        }
        if {$unreadable eq "" && $stem eq ""} {
            set unreadable "names"
        }
        if {$unreadable ne ""} {
            set stem ""
            regexp -start $start {\A\S{1,60}} $line written
        }

        # Choose the verb of a message
        if {[regexp {\$\{?$} $before]} {
            set verb reads
        } elseif {$tail ne ""} {
            set verb calls
        } else {
            set verb "refers to"
        }
        lappend found [dict create written $written stem $stem verb $verb unreadable $unreadable \
            deeper [expr {$tail ne "" || $separator ne ""}]]
    }
    return $found
}

# Check the arguments
if {[llength $argv] > 1} {
    finish 0 "usage: tclsh tests/floor_check.tcl ?FOLDER?"
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} else {
    set folder [file join $root lib subrix]
}
puts "floors: checking $folder against [llength $table_order] files on [expr {[llength $floor_table] / 2}] floors"

# Refuse a folder that cannot be read
if {![file exists $folder]} {
    finish 0 "$folder does not exist"
}
if {![file isdirectory $folder]} {
    finish 0 "$folder is not a folder"
}
if {![file readable $folder] || ![file executable $folder]} {
    finish 0 "$folder cannot be read"
}
if {[catch {glob -nocomplain -tails -directory $folder *.tcl} names]} {
    finish 0 "$folder cannot be listed: $names"
}
if {[catch {glob -nocomplain -tails -directory $folder -types hidden *.tcl} hidden]} {
    finish 0 "$folder cannot be listed: $hidden"
}
set names [lsort -unique [concat $names $hidden]]
if {[llength $names] == 0} {
    finish 0 "$folder holds no .tcl file"
}

# Sort the files into table files, loader files and strangers
set present {}
set strangers {}
foreach name $names {
    set stem [file rootname $name]
    if {$name in $loader_files} {
        continue
    }
    if {[dict exists $places $stem]} {
        dict set present $stem $name
    } else {
        lappend strangers $name
    }
}

# Judge every reference of the table files
set checked_files 0
set checked_references 0
set refused 0
set unjudged 0
set unread 0
foreach stem $table_order {
    lassign [dict get $places $stem] floor position
    if {![dict exists $present $stem]} {
        puts "$stem.tcl: floor $floor, absent"
        continue
    }
    set name [dict get $present $stem]
    set path [file join $folder $name]

    # Read the file
    if {![file isfile $path] || [catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        if {![file isfile $path]} {
            set message "it is not a plain file"
        }
        puts "$name: floor $floor, cannot be read: $message"
        incr unread
        continue
    }
    incr checked_files

    # Scan the code lines
    set messages {}
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        foreach reference [line_references $line] {
            incr count
            set target [dict get $reference stem]
            set written [dict get $reference written]
            set verb [dict get $reference verb]

            # Sort out what needs no floor
            if {[dict get $reference unreadable] eq "builds"} {
                lappend messages "$name:$number: builds $written by substitution, which cannot be judged"
                incr unjudged
                continue
            }
            if {$target eq ""} {
                lappend messages "$name:$number: names $written without a namespace that can be read"
                incr unjudged
                continue
            }
            if {$target eq $stem} {
                continue
            }
            if {$target in $root_variables && ![dict get $reference deeper]} {
                continue
            }
            if {![dict exists $places $target]} {
                lappend messages "$name:$number: $verb $written, and $target is no file of the floor table"
                incr unjudged
                continue
            }

            # Compare the floors
            lassign [dict get $places $target] target_floor target_position
            if {$target_floor > $floor} {
                lappend messages "$name:$number: $verb $written, floor $target_floor above floor $floor"
                incr refused
            } elseif {$target_floor == $floor && $target_position > $position} {
                lappend messages "$name:$number: $verb $written, $target.tcl comes after $stem.tcl on floor $floor"
                incr refused
            }
        }
    }
    incr checked_references $count
    if {[llength $messages] == 0} {
        puts "$name: floor $floor, [plural $count reference], pass"
    } else {
        puts "$name: floor $floor, [plural $count reference], [llength $messages] refused or not judged"
        foreach message $messages {
            puts $message
        }
    }
}

# Name the loader files and the files outside the table
foreach name $names {
    if {$name in $loader_files} {
        puts "$name: loader file, outside the floors"
    }
}
foreach name $strangers {
    puts "$name: no row of the floor table holds this file"
}

# Give the verdict
set summary "[plural $checked_files file], [plural $checked_references reference] checked"
set faults {}
if {$refused > 0} {
    lappend faults "$refused refused"
}
if {$unjudged > 0} {
    lappend faults "$unjudged not judged"
}
if {$unread > 0} {
    lappend faults "[plural $unread file] unread"
}
if {[llength $strangers] > 0} {
    lappend faults "[plural [llength $strangers] file] outside the table ([join $strangers {, }])"
}
if {$checked_files == 0} {
    lappend faults "no file of the table is present"
}
if {[llength $faults] > 0} {
    finish 0 "$summary, [join $faults {, }]"
}
finish 1 $summary
