# Drawn geometry tests

source [file join [file dirname [info script]] setup.tcl]

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

set geometry_macro [file join $::test_dir geometry draw_trans.py]
set geometry_counts {1 2 3 4 5 6 7 8 9 10}

# Make scratch folders for an empty HOME and an empty PATH
#
# CI runs with HOME set to a new empty folder, so the drawing runs that way
# here too, and a case then checks that KLayout left the folder empty.
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set geometry_scratch [file join $::env(TMPDIR) subrix-geometry-test-[pid]]
} else {
    set geometry_scratch [file join /tmp subrix-geometry-test-[pid]]
}
set geometry_home [file join $geometry_scratch home]
set geometry_no_tools [file join $geometry_scratch no_tools]
set geometry_nokit [file join $geometry_scratch nokit]
file delete -force $geometry_scratch
file mkdir $geometry_home $geometry_no_tools
puts "geometry tests use $geometry_home as HOME for KLayout"

# Tell whether a value is within a relative distance of another
proc geometry_near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Run the TRANS macro and give its stdout
#
# Each entry of overrides replaces an environment variable for this call
# only. The macro's stderr goes to a scratch file, is echoed as progress and
# joins the message of a failed run.
proc geometry_run {executable overrides} {
    set saved {}
    dict for {name value} $overrides {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        set ::env($name) $value
    }
    set log [file join $::geometry_scratch stderr.txt]
    file delete $log
    set code [catch {exec $executable -b -r $::geometry_macro 2> $log} output]

    # Restore the environment
    dict for {name entry} $saved {
        lassign $entry present value
        if {$present} {
            set ::env($name) $value
        } else {
            unset ::env($name)
        }
    }

    # Echo the macro's progress
    set errors {}
    if {[file exists $log] && [file size $log] > 0} {
        set channel [open $log r]
        set errors [string trim [read $channel]]
        close $channel
        foreach line [split $errors \n] {
            puts "  $executable: $line"
        }
    }

    if {$code} {
        set message "geometry_run: $executable -b -r $::geometry_macro failed: $output"
        if {$errors ne {}} {
            append message " ([join [split $errors \n] { }])"
        }
        error $message
    }
    return $output
}

# Read the macro's output strictly
#
# Every line must be a full record with a positive finite area and perimeter,
# one merged polygon, and an Nx that no other line repeats. Each Nx from 1 to
# 10 must appear. The result maps Nx to its area and perimeter.
proc geometry_parse {text} {
    set number {[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set pattern "^nx=(\[1-9\]\[0-9\]*) polygons=(\[0-9\]+) area_um2=($number) perimeter_um=($number)\$"
    set drawn {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {![regexp $pattern $line -> nx polygons area perimeter]} {
            error "geometry_parse: line $index '$line' is not a TRANS record"
        }
        if {$nx ni $::geometry_counts} {
            error "geometry_parse: line $index has Nx $nx outside 1 to 10"
        }
        if {[dict exists $drawn $nx]} {
            error "geometry_parse: line $index repeats Nx $nx"
        }
        if {$polygons != 1} {
            error "geometry_parse: Nx $nx has $polygons TRANS polygons, not one"
        }
        foreach {name value} [list area $area perimeter $perimeter] {
            if {![string is double -strict $value] || !($value > 0.0)} {
                error "geometry_parse: Nx $nx has the $name '$value', not a positive finite number"
            }
        }
        dict set drawn $nx [list $area $perimeter]
    }
    foreach nx $::geometry_counts {
        if {![dict exists $drawn $nx]} {
            error "geometry_parse: Nx $nx has no TRANS record"
        }
    }
    return $drawn
}

# Draw every Nx once and keep the outcome
proc geometry_drawn {} {
    if {![info exists ::geometry_outcome]} {
        puts "  drawing npn13G2 for Nx 1 to 10 with klayout"
        set start [clock milliseconds]
        set code [catch {geometry_run klayout [list HOME $::geometry_home]} output]
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts "  klayout ran for [format %.1f $seconds] s"
        set ::geometry_outcome [list $code $output]
    }
    lassign $::geometry_outcome code output
    if {$code} {
        error $output
    }
    return $output
}

# Write the records the formulas predict
proc geometry_records {} {
    set lines {}
    foreach nx $::geometry_counts {
        lappend lines "nx=$nx polygons=1 area_um2=[::subrix::geometry::area $nx]\
            perimeter_um=[::subrix::geometry::perimeter $nx]"
    }
    return $lines
}

# Replace one predicted record
proc geometry_garbled {nx line} {
    return [join [lreplace [geometry_records] $nx-1 $nx-1 $line] \n]
}

# Compare the drawn outline of every Nx with the formulas
#
# The comparison runs in a proc so that its names stay out of the global
# frame, where all.tcl keeps its own.
proc geometry_check_drawn {drawn tolerance} {
    set misses {}
    foreach nx $::geometry_counts {
        lassign [dict get $drawn $nx] area perimeter
        set area_formula [::subrix::geometry::area $nx]
        set perimeter_formula [::subrix::geometry::perimeter $nx]
        puts "  Nx $nx: area $area um2 drawn, $area_formula um2 by formula,\
            perimeter $perimeter um drawn, $perimeter_formula um by formula"
        if {![geometry_near $area $area_formula $tolerance]} {
            lappend misses "Nx $nx area"
        }
        if {![geometry_near $perimeter $perimeter_formula $tolerance]} {
            lappend misses "Nx $nx perimeter"
        }
    }
    return $misses
}

# Compare the formulas with areas and perimeters worked out by hand
proc geometry_check_hand {hand tolerance} {
    set misses {}
    foreach {nx area perimeter} $hand {
        set area_formula [::subrix::geometry::area $nx]
        set perimeter_formula [::subrix::geometry::perimeter $nx]
        puts "  Nx $nx: area $area_formula um2 against $area um2 by hand,\
            perimeter $perimeter_formula um against $perimeter um by hand"
        if {![geometry_near $area_formula $area $tolerance]} {
            lappend misses "Nx $nx area"
        }
        if {![geometry_near $perimeter_formula $perimeter $tolerance]} {
            lappend misses "Nx $nx perimeter"
        }
    }
    return $misses
}

# List what KLayout left in the scratch HOME
proc geometry_home_left {} {
    set left [glob -nocomplain -tails -directory $::geometry_home * .*]
    set left [lsearch -all -inline -not -regexp $left {^\.\.?$}]
    puts "  HOME holds '$left' after the run"
    return $left
}

# Give the messages of area and perimeter over a list of values
proc geometry_refusals {values} {
    set messages {}
    foreach name {area perimeter} {
        foreach nx $values {
            if {![catch {::subrix::geometry::$name $nx} message]} {
                set message "took '$nx' and gave $message"
            }
            puts "  $name '$nx': $message"
            lappend messages $message
        }
    }
    return $messages
}

# Give the parser's message for each text
proc geometry_parse_refusals {texts} {
    set messages {}
    foreach text $texts {
        if {![catch {geometry_parse $text} message]} {
            set message "took the text and gave $message"
        }
        puts "  $message"
        lappend messages $message
    }
    return $messages
}

test geometry-1.1 {the drawn TRANS outline of every Nx matches the formulas} -body {
    geometry_check_drawn [geometry_parse [geometry_drawn]] 1e-9
} -result {}

test geometry-1.2 {KLayout leaves the empty HOME empty} -body {
    geometry_drawn
    geometry_home_left
} -result {}

# Work out Nx 1 and 10 by hand
#
# The outline is 4.90 um wide at Nx = 1, grows by 1.85 um per emitter and is
# 5.31 um high. At Nx = 10 it is 4.90 + 9 * 1.85 = 21.55 um wide. The case
# at Nx = 10 tells a width and a height apart, which Nx = 1 cannot.
test geometry-2.1 {the formulas at Nx 1 and 10 match a hand calculation} -body {
    geometry_check_hand [list \
        1 [expr {4.90 * 5.31}] [expr {2 * (4.90 + 5.31)}] \
        10 [expr {21.55 * 5.31}] [expr {2 * (21.55 + 5.31)}]] 1e-12
} -result {}

test geometry-3.1 {area and perimeter refuse Nx just past the range, reals, words, an empty value and prefixed forms} -body {
    geometry_refusals {0 11 1.5 abc {} 010 0x4}
} -result {{subrix: geometry area: Nx '0' is not an integer from 1 to 10}\
    {subrix: geometry area: Nx '11' is not an integer from 1 to 10}\
    {subrix: geometry area: Nx '1.5' is not a decimal integer (write plain digits, such as 10)}\
    {subrix: geometry area: Nx 'abc' is not a decimal integer (write plain digits, such as 10)}\
    {subrix: geometry area: Nx '' is not a decimal integer (write plain digits, such as 10)}\
    {subrix: geometry area: Nx '010' is not a decimal integer (a leading zero is refused, because Tcl reads 010 as the octal 8 and ngspice as 10)}\
    {subrix: geometry area: Nx '0x4' is not a decimal integer (hexadecimal, binary and octal forms such as 0x4, 0b11 and 0o7 are refused)}\
    {subrix: geometry perimeter: Nx '0' is not an integer from 1 to 10}\
    {subrix: geometry perimeter: Nx '11' is not an integer from 1 to 10}\
    {subrix: geometry perimeter: Nx '1.5' is not a decimal integer (write plain digits, such as 10)}\
    {subrix: geometry perimeter: Nx 'abc' is not a decimal integer (write plain digits, such as 10)}\
    {subrix: geometry perimeter: Nx '' is not a decimal integer (write plain digits, such as 10)}\
    {subrix: geometry perimeter: Nx '010' is not a decimal integer (a leading zero is refused, because Tcl reads 010 as the octal 8 and ngspice as 10)}\
    {subrix: geometry perimeter: Nx '0x4' is not a decimal integer (hexadecimal, binary and octal forms such as 0x4, 0b11 and 0o7 are refused)}}

test geometry-4.1 {the parser takes the predicted records} -body {
    puts "  parsing ten predicted records"
    dict keys [geometry_parse [join [geometry_records] \n]]
} -result {1 2 3 4 5 6 7 8 9 10}

test geometry-4.2 {the parser refuses a record without its perimeter} -body {
    puts "  parsing a record without its perimeter"
    geometry_parse [geometry_garbled 4 "nx=4 polygons=1 area_um2=55.4895"]
} -returnCodes error -result {geometry_parse: line 4 'nx=4 polygons=1 area_um2=55.4895' is not a TRANS record}

test geometry-4.3 {the parser refuses an area that is not a number} -body {
    puts "  parsing a record with a word for its area"
    geometry_parse [geometry_garbled 5 "nx=5 polygons=1 area_um2=abc perimeter_um=35.22"]
} -returnCodes error -result {geometry_parse: line 5 'nx=5 polygons=1 area_um2=abc perimeter_um=35.22' is not a TRANS record}

test geometry-4.4 {the parser refuses a NaN perimeter} -body {
    puts "  parsing a record with a NaN perimeter"
    geometry_parse [geometry_garbled 6 "nx=6 polygons=1 area_um2=75.1365 perimeter_um=nan"]
} -returnCodes error -result {geometry_parse: line 6 'nx=6 polygons=1 area_um2=75.1365 perimeter_um=nan' is not a TRANS record}

test geometry-4.5 {the parser refuses a repeated Nx} -body {
    puts "  parsing records with Nx 3 twice"
    geometry_parse [join [linsert [geometry_records] 3 [lindex [geometry_records] 2]] \n]
} -returnCodes error -result {geometry_parse: line 4 repeats Nx 3}

test geometry-4.6 {the parser refuses records without Nx 7} -body {
    puts "  parsing records without Nx 7"
    geometry_parse [join [lreplace [geometry_records] 6 6] \n]
} -returnCodes error -result {geometry_parse: Nx 7 has no TRANS record}

test geometry-4.7 {the parser refuses two TRANS polygons} -body {
    puts "  parsing a record with two polygons"
    geometry_parse [geometry_garbled 2 "nx=2 polygons=2 area_um2=35.8425 perimeter_um=24.12"]
} -returnCodes error -result {geometry_parse: Nx 2 has 2 TRANS polygons, not one}

test geometry-4.8 {the parser refuses a stray line, an Nx of 11, a zero area and an empty output} -body {
    geometry_parse_refusals [list \
        "[join [geometry_records] \n]\nWarning: stray" \
        "[join [geometry_records] \n]\nnx=11 polygons=1 area_um2=124.254 perimeter_um=57.42" \
        [geometry_garbled 1 "nx=1 polygons=1 area_um2=0.0 perimeter_um=20.42"] \
        {}]
} -result {{geometry_parse: line 11 'Warning: stray' is not a TRANS record}\
    {geometry_parse: line 11 has Nx 11 outside 1 to 10}\
    {geometry_parse: Nx 1 has the area '0.0', not a positive finite number}\
    {geometry_parse: Nx 1 has no TRANS record}}

test geometry-5.1 {a klayout that is not on PATH fails the run} -body {
    puts "  running klayout with PATH set to the empty $geometry_no_tools"
    geometry_run klayout [list PATH $geometry_no_tools HOME $geometry_home]
} -returnCodes error -match glob -result {geometry_run: klayout -b -r * failed: couldn't execute "klayout": no such file or directory}

test geometry-5.2 {a klayout of another name fails the run} -body {
    puts "  running klayout_missing"
    geometry_run klayout_missing [list HOME $geometry_home]
} -returnCodes error -match glob -result {geometry_run: klayout_missing -b -r * failed: couldn't execute "klayout_missing": no such file or directory}

test geometry-5.3 {a kit that is not installed fails the run} -body {
    puts "  running klayout with PDK_ROOT set to $geometry_nokit"
    geometry_run klayout [list PDK_ROOT $geometry_nokit HOME $geometry_home]
} -returnCodes error -match glob -result {geometry_run: klayout -b -r * failed: child process exited abnormally (draw_trans: kit ihp-sg13g2 has no KLayout python folder at */nokit/ihp-sg13g2/libs.tech/klayout/python)}

# Copy the kit's KLayout python folder and layer file into the scratch folder
#
# The copy gives the PDK_ROOT for the patched runs below. Each patch is undone
# after its run.
proc geometry_copy_kit {} {
    set kit_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit_root $::env(PDK_ROOT)
    }
    set source [file join $kit_root ihp-sg13g2 libs.tech klayout]
    set root [file join $::geometry_scratch patched]
    set target [file join $root ihp-sg13g2 libs.tech klayout]
    if {![file isdirectory $target]} {
        puts "  copying the KLayout python folder of $source"
        file mkdir [file join $target tech]
        file copy [file join $source python] [file join $target python]
        file copy [file join $source tech sg13g2.lyp] [file join $target tech sg13g2.lyp]
    }
    return $root
}

# Run the macro on the copied kit with one file patched
proc geometry_patched_run {relative from to} {
    set root [geometry_copy_kit]
    set path [file join $root ihp-sg13g2 libs.tech klayout python $relative]
    set channel [open $path r]
    set original [read $channel]
    close $channel
    set patched [string map [list $from $to] $original]
    if {$patched eq $original} {
        error "geometry_patched_run: '$from' is not in $relative"
    }
    puts "  running klayout on the copied kit with [string trim $from] in $relative changed"
    set channel [open $path w]
    puts -nonewline $channel $patched
    close $channel
    try {
        return [geometry_run klayout [list PDK_ROOT $root HOME $::geometry_home]]
    } finally {
        set channel [open $path w]
        puts -nonewline $channel $original
        close $channel
    }
}

test geometry-5.4 {a kit whose library registers under another name fails the run} -body {
    geometry_patched_run sg13g2_pycell_lib/__init__.py {self.register("SG13_dev")} {self.register("nokit_dev")}
} -returnCodes error -match glob -result {geometry_run: klayout -b -r * failed: child process exited abnormally (*draw_trans: library SG13_dev is not registered after importing sg13g2_pycell_lib)}

test geometry-5.5 {a kit without the npn13G2 PCell fails the run} -body {
    geometry_patched_run sg13g2_pycell_lib/__init__.py "'npn13G2_code',\n" {}
} -returnCodes error -match glob -result {geometry_run: klayout -b -r * failed: child process exited abnormally (*draw_trans: library SG13_dev has no PCell npn13G2)}

test geometry-5.6 {an npn13G2 that draws no TRANS fails the run} -body {
    geometry_patched_run sg13g2_pycell_lib/ihp/npn13G2_code.py "pcLayer = 'TRANS'" "pcLayer = 'pSD'"
} -returnCodes error -match glob -result {geometry_run: klayout -b -r * failed: child process exited abnormally (*draw_trans: npn13G2 with Nx=1 has no shape on TRANS.drawing 26/0)}

test geometry-5.7 {an npn13G2 with two TRANS polygons fails the run} -body {
    geometry_patched_run sg13g2_pycell_lib/ihp/npn13G2_code.py "        pcLayer = 'pSD'\n" \
        "        dbCreateRect(self, Layer('TRANS', pcPurpose), Box(stretchX + 10, 0, stretchX + 11, 1))\n        pcLayer = 'pSD'\n"
} -returnCodes error -match glob -result {geometry_run: klayout -b -r * failed: child process exited abnormally (*draw_trans: npn13G2 with Nx=1 has 2 merged polygons on TRANS.drawing, not one)}

file delete -force $geometry_scratch

cleanupTests
