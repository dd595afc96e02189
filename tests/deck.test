# Tests of the cold bench decks and runs

source [file join [file dirname [info script]] setup.tcl]

# Find the committed cases
set case_dir [file join $::test_dir cases deck]

# Make a scratch folder with its own build folder
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set scratch_root $::env(TMPDIR)
} else {
    set scratch_root /tmp
}
set scratch [file join $scratch_root subrix-deck-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set saved_build_dir $::subrix::deck::build_dir
set ::subrix::deck::build_dir [file join $scratch build]
puts "deck tests: scratch folder $scratch"

# Write a scratch file
proc deck_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Give the message of a failing script
proc deck_failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Give a file's SHA-256 from coreutils
#
# The digest lines are checked against a second implementation.
proc deck_coreutils_digest {path} {
    return [lindex [exec sha256sum $path] 0]
}

# Give Im(B)/omega at the first frequency of one bias
#
# The basis is B = y11 + j Im(y12), so Im(B) = Im(y11) + Im(y12).
proc deck_basis_capacitance {cold vsc} {
    set y11 [lindex [dict get $cold y $vsc y11] 0]
    set y12 [lindex [dict get $cold y $vsc y12] 0]
    set frequency [lindex [dict get $cold freq] 0]
    return [expr {([lindex $y11 1] + [lindex $y12 1]) / (2 * acos(-1) * $frequency)}]
}

# Write the kit header and the wrappers
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set header [deck_write [file join $scratch netlists header.sp] \
"* Project corner header for the deck tests
.lib $models/cornerHBT.lib hbt_typ
.temp 27
"]
set wrapper [deck_write [file join $scratch netlists npn13g2_dut.sp] \
{* Test wrapper of npn13G2
.subckt npn13g2_dut c b e s nx=1
X1 c b e s npn13G2 Nx={nx}
.ends
}]

# Wire a device with its collector forward biased
#
# The kit's collector sits on the bench's base node at 0 V while its base,
# emitter and substrate sit on the bench's collector node at +|Vsc|.
set flipped [deck_write [file join $scratch netlists npn13g2_flipped.sp] \
{* Test wrapper of npn13G2 with the collector junctions forward biased
.subckt npn13g2_flipped c b e s
X1 b c c c npn13G2 Nx=1
.ends
}]

# Make a leaky device with set currents
#
# R1 sets a collector current that grows with V(c), I1 a fixed one, and G1
# draws gb amperes a volt of V(c) from the base node, so the collector and
# base currents can be set apart.
set leaky [deck_write [file join $scratch netlists leaky_dut.sp] \
{* Test device of a resistor, a current source and a controlled source
.subckt leaky_dut c b e s rc=1e30 ic=0 gb=0
R1 c e {rc}
I1 c e dc {ic}
G1 b e c e {gb}
.ends
}]
set broken [deck_write [file join $scratch netlists broken_dut.sp] \
{* Test wrapper that names an unknown model
.subckt broken_dut c b e s
Q1 c b e nokit_npn
.ends
}]

# ----------------------------------------------------------------------
puts "deck tests: render"

set template [deck_write [file join $scratch templates pair.sp] "@FIRST@ and @SECOND@\n"]

test deck-1.1 {render fills every placeholder} -body {
    ::subrix::deck::render $template {FIRST one SECOND two}
} -result "one and two\n"

test deck-1.2 {render fails on a placeholder left over} -body {
    deck_failure {::subrix::deck::render $template {FIRST one}}
} -match glob -result {*placeholder @SECOND@ of template *pair.sp has no value*}

test deck-1.3 {render fails on an unused key} -body {
    deck_failure {::subrix::deck::render $template {FIRST one SECOND two THIRD three}}
} -match glob -result {*mapping key 'THIRD' has no placeholder @THIRD@ in template *pair.sp*}

test deck-1.4 {render fails on a missing template} -body {
    deck_failure {::subrix::deck::render [file join $scratch templates absent.sp] {}}
} -match glob -result {*deck template *absent.sp does not exist*}

test deck-1.5 {render leaves placeholder text inside a value alone} -body {
    ::subrix::deck::render $template {FIRST @SECOND@ SECOND two}
} -result "@SECOND@ and two\n"

test deck-1.6 {render fails on a mapping that is not a dict} -body {
    deck_failure {::subrix::deck::render $template {FIRST}}
} -match glob -result {*mapping for template *pair.sp is not a dict*}

# ----------------------------------------------------------------------
puts "deck tests: digest_lines"

set tree [file join $scratch tree]
set top [deck_write [file join $tree top.sp] \
"* Top netlist
.include \"middle/middle.sp\"
"]
set middle [deck_write [file join $tree middle middle.sp] \
"* Middle netlist
.LIB section_a
.lib ../library/leaf.lib section_a
.endl section_a
"]
set leaf [deck_write [file join $tree library leaf.lib] \
"* Leaf library
.lib section_a
.inc 'bottom.sp'
.endl
"]
set bottom [deck_write [file join $tree library bottom.sp] \
"* Bottom netlist
R1 a 0 1k
"]

test deck-2.1 {digest_lines follows nested includes} -body {
    set lines [::subrix::deck::digest_lines [list $top]]
    set found {}
    foreach line [lrange $lines 0 3] {
        lassign $line star word digest path
        lappend found [file tail $path] [expr {$digest eq [deck_coreutils_digest $path]}]
    }
    set found
} -result {top.sp 1 middle.sp 1 leaf.lib 1 bottom.sp 1}

test deck-2.2 {digest_lines adds the simulator and the kit's init file} -body {
    set lines [::subrix::deck::digest_lines [list $top]]
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    list [llength $lines] [string match "* simulator ngspice-*" [lindex $lines 4]] \
        [expr {[lindex $lines 5] eq "* sha256 [deck_coreutils_digest $init] [file normalize $init]"}]
} -result {6 1 1}

test deck-2.3 {digest_lines fails on a missing include and names the includer} -setup {
    set orphan [deck_write [file join $scratch orphan orphan.sp] \
"* Netlist with a missing include
.include absent.sp
"]
} -body {
    deck_failure {::subrix::deck::digest_lines [list $orphan]}
} -match glob -result {*orphan.sp line 2 includes absent.sp, but *absent.sp does not exist*}

test deck-2.4 {digest_lines fails on a missing file} -body {
    deck_failure {::subrix::deck::digest_lines [list [file join $scratch absent.sp]]}
} -match glob -result {*deck input *absent.sp does not exist*}

test deck-2.5 {digest_lines lists each file of an include cycle once} -setup {
    set first [deck_write [file join $scratch cycle first.sp] ".include second.sp\n"]
    set second [deck_write [file join $scratch cycle second.sp] ".include first.sp\n"]
} -body {
    set lines [::subrix::deck::digest_lines [list $first]]
    list [llength $lines] [file tail [lindex $lines 0 3]] [file tail [lindex $lines 1 3]]
} -result {4 first.sp second.sp}

test deck-2.6 {digest_lines follows the kit's corner file into its model files} -body {
    set names {}
    foreach line [::subrix::deck::digest_lines [list $header]] {
        lappend names [file tail [lindex $line 3]]
    }
    list [expr {"cornerHBT.lib" in $names}] [expr {"sg13g2_hbt_mod.lib" in $names}]
} -result {1 1}

test deck-2.7 {a changed included file changes the deck text and its key} -setup {
    set options [list -header $header -netlists [list $wrapper $top] \
        -device "npn13g2_dut nx=1" -biases {0 -0.5}]
} -body {
    set before [::subrix::deck::cold_deck {*}$options]
    set again [::subrix::deck::cold_deck {*}$options]
    deck_write $bottom "* Bottom netlist\nR1 a 0 2k\n"
    set after [::subrix::deck::cold_deck {*}$options]
    list [expr {$before eq $again}] [expr {$before eq $after}] \
        [expr {[::subrix::deck::text_key $before] eq [::subrix::deck::text_key $after]}]
} -cleanup {
    deck_write $bottom "* Bottom netlist\nR1 a 0 1k\n"
} -result {1 0 0}

test deck-2.8 {digest_lines fails when the kit's init file is missing} -setup {
    set saved $::subrix::deck::kit_name
    set ::subrix::deck::kit_name nokit
} -body {
    deck_failure {::subrix::deck::digest_lines [list $top]}
} -cleanup {
    set ::subrix::deck::kit_name $saved
} -match glob -result {*init file */nokit/libs.tech/ngspice/.spiceinit of kit 'nokit' does not exist*}

# ----------------------------------------------------------------------
puts "deck tests: cold_deck"

set base [list -header $header -netlists [list $wrapper] -device "npn13g2_dut nx=1" \
    -biases {0 -0.5}]

test deck-3.1 {cold_deck fails on an unknown option} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base -nosuch 3}
} -match glob -result {*cold_deck: Illegal option "-nosuch"*}

test deck-3.2 {cold_deck fails on an option without a value} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base -ppd}
} -match glob -result {*cold_deck: Option "ppd" requires an argument*}

test deck-3.3 {cold_deck fails on a positive Vsc} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base -biases {0 0.25}}
} -match glob -result {*bias Vsc = 0.25 V is positive*}

test deck-3.4 {cold_deck fails on a ppd that is not a positive integer} -body {
    list [deck_failure {::subrix::deck::cold_deck {*}$base -ppd 2.5}] \
        [deck_failure {::subrix::deck::cold_deck {*}$base -ppd 0}] \
        [deck_failure {::subrix::deck::cold_deck {*}$base -ppd twenty}]
} -match glob -result {{*-ppd '2.5' is not a positive integer*}\
    {*-ppd '0' is not a positive integer*} {*-ppd 'twenty' is not a positive integer*}}

test deck-3.5 {cold_deck fails when fstart is not below fstop} -body {
    list [deck_failure {::subrix::deck::cold_deck {*}$base -fstart 1e9 -fstop 1e9}] \
        [deck_failure {::subrix::deck::cold_deck {*}$base -fstart 1e10 -fstop 1e9}]
} -match glob -result {{*-fstart 1e9 is not below -fstop 1e9*}\
    {*-fstart 1e10 is not below -fstop 1e9*}}

test deck-3.6 {cold_deck fails on an empty bias list} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base -biases {}}
} -match glob -result {*-biases is empty*}

test deck-3.7 {cold_deck fails without a device} -body {
    deck_failure {::subrix::deck::cold_deck -header $header -netlists [list $wrapper] -biases 0}
} -match glob -result {*cold_deck needs option -device*}

test deck-3.8 {cold_deck fails on a sweep that does not end on a grid point} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base -fstop 5e10}
} -match glob -result {*sweep from 1e8 to 5e10 Hz at 20 points a decade does not end on a grid point*}

test deck-3.9 {cold_deck fails on a bias given twice} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base -biases {0 -0.5 -0.50}}
} -match glob -result {*bias Vsc = -0.50 V appears twice*}

test deck-3.10 {cold_deck fails on a bias that is not a number} -body {
    list [deck_failure {::subrix::deck::cold_deck {*}$base -biases {0 -0.5x}}] \
        [deck_failure {::subrix::deck::cold_deck {*}$base -biases {0 NaN}}]
} -match glob -result {{*-biases '-0.5x' is not a finite number*}\
    {*-biases 'NaN' is not a finite number*}}

test deck-3.11 {cold_deck fails on a stray argument} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base stray}
} -match glob -result {*cold_deck has stray arguments 'stray'*}

test deck-3.12 {cold_deck fails on a missing netlist} -body {
    deck_failure {::subrix::deck::cold_deck {*}$base -netlists [list [file join $scratch absent.sp]]}
} -match glob -result {*cold_deck input '*absent.sp' is not a file*}

test deck-3.13 {cold_deck writes the bench in the expected order} -body {
    set deck [::subrix::deck::cold_deck {*}$base -title "Cold bench of npn13G2 at Nx = 1"]
    set lines [split $deck \n]
    set control [lsearch -exact $lines .control]
    set first_command ""
    foreach line [lrange $lines $control+1 end] {
        if {$line ne "" && ![string match "\\**" $line]} {
            set first_command $line
            break
        }
    }
    list [lindex $lines 0] \
        [string match "* Generated by subrix *" [lindex $lines 1]] \
        [llength [lsearch -all -glob $lines "* sha256 *"]] \
        [lsearch -inline -glob $lines "* leak *"] \
        [lsearch -all -inline -glob $lines "* expect *"] \
        [expr {".include \"[file normalize $header]\"" in $lines}] \
        [expr {".option gmin=1e-20" in $lines}] \
        [expr {"Xdut c b 0 0 npn13g2_dut nx=1" in $lines}] \
        $first_command \
        [lsearch -inline -glob $lines "set collector_volts*"] \
        [lsearch -inline -glob $lines "*sp dec*"]
} -result [list "Cold bench of npn13G2 at Nx = 1" 1 7 \
    "* leak cold_leak.txt 2 8 cold_stop.txt 4" \
    [list "* expect cold_y_1.txt 61 12" "* expect cold_y_2.txt 61 12"] 1 1 1 \
    "set numdgt=15" "set collector_volts = ( 0 0.5 )" \
    "    sp dec 20 100000000 100000000000"]

# ----------------------------------------------------------------------
puts "deck tests: read_wrdata and read_cold on committed cases"

test deck-4.1 {read_wrdata parses a good file} -body {
    set data [::subrix::deck::read_wrdata [file join $case_dir good cold_y_1.txt] 4]
    list [dict get $data scale] [llength [dict get $data vectors]] \
        [lindex [dict get $data vectors] 0 0] [lindex [dict get $data vectors] 3 2]
} -result {{1.000000000000000e+08 1.000000000000000e+09 1.000000000000000e+10} 4\
    {5.906892757784767e-10 2.115382324660790e-06}\
    {4.305822831442071e-06 2.668323434058150e-04}}

test deck-4.2 {read_wrdata fails on a garbled field} -body {
    deck_failure {::subrix::deck::read_wrdata [file join $case_dir garbled cold_y_1.txt] 4}
} -match glob -result {*garbled/cold_y_1.txt line 2 column 5 is not a number (-1.7060927O9731862e-08)*}

test deck-4.3 {read_wrdata fails on a wrong column count} -body {
    deck_failure {::subrix::deck::read_wrdata [file join $case_dir columns cold_y_2.txt] 4}
} -match glob -result {*columns/cold_y_2.txt line 3 has 11 columns, expected 12*}

test deck-4.4 {read_wrdata fails on a NaN} -body {
    deck_failure {::subrix::deck::read_wrdata [file join $case_dir nan cold_y_2.txt] 4}
} -match glob -result {*nan/cold_y_2.txt line 2 column 3 is not finite (nan)*}

test deck-4.5 {read_wrdata fails on a missing file} -body {
    deck_failure {::subrix::deck::read_wrdata [file join $case_dir missing cold_y_2.txt] 4}
} -match glob -result {*missing/cold_y_2.txt does not exist*}

test deck-4.6 {read_wrdata fails on a scale that differs inside a row} -setup {
    set lines [split [string trimright [::subrix::deck::read_text \
        [file join $case_dir good cold_y_1.txt]] \n] \n]
    lset lines 1 [string map {" 1.000000000000000e+09  4.307" " 1.000000000000002e+09  4.307"} \
        [lindex $lines 1]]
    set path [deck_write [file join $scratch wrdata scale.txt] "[join $lines \n]\n"]
} -body {
    deck_failure {::subrix::deck::read_wrdata $path 4}
} -match glob -result {*scale.txt line 2 has scale 1.000000000000002e+09 for vector 4 against 1.000000000000000e+09 for vector 1*}

test deck-4.7 {read_wrdata fails on a blank line and on an empty file} -setup {
    set good_text [::subrix::deck::read_text [file join $case_dir good cold_y_1.txt]]
    set blank [deck_write [file join $scratch wrdata blank.txt] "\n$good_text"]
    set empty [deck_write [file join $scratch wrdata empty.txt] ""]
} -body {
    list [deck_failure {::subrix::deck::read_wrdata $blank 4}] \
        [deck_failure {::subrix::deck::read_wrdata $empty 4}]
} -match glob -result {{*blank.txt line 1 is blank*} {*empty.txt is empty*}}

test deck-4.8 {read_cold reads a good run} -body {
    set cold [::subrix::deck::read_cold [file join $case_dir good] {0 -0.5}]
    list [dict get $cold stopped] [dict get $cold stop_vsc] [dict get $cold leak] \
        [dict get $cold leak_max_A] [llength [dict get $cold freq]] [dict keys [dict get $cold y]] \
        [dict keys [dict get $cold y -0.5]] [lindex [dict get $cold y -0.5 y21] 2]
} -result {0 {} {{0 2.147357388998548e-229} {-0.5 7.270226087818799e-15}}\
    7.270226087818799e-15 3 {0 -0.5} {y11 y12 y21 y22}\
    {-1.457003381170264e-06 -1.110767817785097e-04}}

test deck-4.9 {read_cold fails on a short file} -body {
    deck_failure {::subrix::deck::read_cold [file join $case_dir short] {0 -0.5}}
} -match glob -result {*short/cold_y_2.txt has 2 rows, expected 3 (the file ends at line 2)*}

test deck-4.10 {read_cold fails on a garbled field} -body {
    deck_failure {::subrix::deck::read_cold [file join $case_dir garbled] {0 -0.5}}
} -match glob -result {*garbled/cold_y_1.txt line 2 column 5 is not a number*}

test deck-4.11 {read_cold fails on a wrong column count} -body {
    deck_failure {::subrix::deck::read_cold [file join $case_dir columns] {0 -0.5}}
} -match glob -result {*columns/cold_y_2.txt line 3 has 11 columns, expected 12*}

test deck-4.12 {read_cold fails on a NaN} -body {
    deck_failure {::subrix::deck::read_cold [file join $case_dir nan] {0 -0.5}}
} -match glob -result {*nan/cold_y_2.txt line 2 column 3 is not finite (nan)*}

test deck-4.13 {read_cold fails on a missing file} -body {
    deck_failure {::subrix::deck::read_cold [file join $case_dir missing] {0 -0.5}}
} -match glob -result {*missing/cold_y_2.txt does not exist*}

test deck-4.14 {read_cold fails when the frequency lists disagree} -body {
    deck_failure {::subrix::deck::read_cold [file join $case_dir frequency] {0 -0.5}}
} -match glob -result {*frequency/cold_y_2.txt line 2 has frequency 1.000000000000001e+09 Hz against 1.000000000000000e+09 Hz in *frequency/cold_y_1.txt*}

test deck-4.15 {read_cold reads a sweep stopped on leakage} -body {
    set cold [::subrix::deck::read_cold [file join $case_dir stopped] {0 -0.5 -1}]
    list [dict get $cold stopped] [dict get $cold stop_vsc] [dict get $cold leak] \
        [dict get $cold leak_max_A] [dict exists $cold freq] [dict exists $cold y]
} -result {1 -0.5 {{0 8.996894814117092e-225} {-0.5 1.906535798322276e-07}}\
    1.906535798322276e-07 0 0}

test deck-4.16 {read_cold fails on a bias list that differs from the run} -body {
    list [deck_failure {::subrix::deck::read_cold [file join $case_dir good] {0 -0.25}}] \
        [deck_failure {::subrix::deck::read_cold [file join $case_dir good] {0 -0.5 -1}}]
} -match glob -result {{*good/cold_leak.txt line 2 is for Vsc = -5.000000000000000e-01 V, expected -0.25 V*}\
    {*good/deck.sp sweeps 2 biases, but 3 were given*}}

test deck-4.17 {read_cold fails on a folder without a deck} -body {
    deck_failure {::subrix::deck::read_cold [file join $scratch absent] {0}}
} -match glob -result {*absent/deck.sp does not exist*}


# Copy the good case with a new leak file
proc deck_leak_case {name rows {stop ""}} {
    set folder [file join $::scratch cases $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {deck.sp cold_y_1.txt cold_y_2.txt} {
        file copy [file join $::case_dir good $file] $folder
    }
    deck_write [file join $folder cold_leak.txt] "[join $rows \n]\n"
    if {$stop ne ""} {
        file delete [file join $folder cold_y_1.txt] [file join $folder cold_y_2.txt]
        deck_write [file join $folder cold_stop.txt] "$stop\n"
    }
    return $folder
}

# Write a row as wrdata writes real vectors
proc deck_row {scale args} {
    set row ""
    foreach value $args {
        append row [format "%22.15e %22.15e " $scale $value]
    }
    return $row
}

# Write the leak rows of a bias at 0 V and one at -0.5 V
#
# The row at 0 V holds the kit's currents of the good case.
proc deck_leak_rows {icollector ibase leak} {
    return [list [deck_row 0 2.147357388998548e-229 -9.131794720927999e-230 2.147357388998548e-229 1e-9] \
        [deck_row -0.5 $icollector $ibase $leak 1e-9]]
}

test deck-4.18 {read_cold accepts a leak equal to the limit without a stop} -body {
    set folder [deck_leak_case equal [deck_leak_rows -1e-9 5.249863550215829e-15 1e-9]]
    set cold [::subrix::deck::read_cold $folder {0 -0.5}]
    list [dict get $cold stopped] [dict get $cold leak_max_A]
} -result {0 1.000000000000000e-09}

test deck-4.19 {read_cold fails on a leak past the limit without a stop} -body {
    set folder [deck_leak_case past [deck_leak_rows -1.000001e-9 5.249863550215829e-15 1.000001e-9]]
    deck_failure {::subrix::deck::read_cold $folder {0 -0.5}}
} -match glob -result {*past/cold_leak.txt line 2 exceeds the limit of 1.000000000000000e-09 A,\
    but the sweep did not stop there*}

test deck-4.20 {read_cold fails on a stop at a leak equal to the limit} -body {
    set folder [deck_leak_case stop_equal [deck_leak_rows -1e-9 5.249863550215829e-15 1e-9] \
        [deck_row -0.5 1e-9 1e-9]]
    deck_failure {::subrix::deck::read_cold $folder {0 -0.5}}
} -match glob -result {*stop_equal/cold_stop.txt line 1 does not match the last row of *cold_leak.txt*}

test deck-4.21 {read_cold fails on a leak column that is not the larger current} -body {
    set folder [deck_leak_case wrong_max \
        [deck_leak_rows -7.270226087818799e-15 5.249863550215829e-15 5.249863550215829e-15]]
    deck_failure {::subrix::deck::read_cold $folder {0 -0.5}}
} -match glob -result {*wrong_max/cold_leak.txt line 2 gives 5.249863550215829e-15 A as the largest\
    current of -7.270226087818799e-15 A and 5.249863550215829e-15 A*}

test deck-4.22 {read_cold fails on admittances left beside a stopped sweep} -setup {
    set folder [file join $scratch cases stopped_stray]
    file delete -force $folder
    file copy [file join $case_dir stopped] $folder
    file copy [file join $case_dir good cold_y_1.txt] $folder
} -body {
    deck_failure {::subrix::deck::read_cold $folder {0 -0.5 -1}}
} -match glob -result {*stopped_stray/cold_y_1.txt exists although the sweep stopped on leakage*}

test deck-4.23 {read_cold fails on a bias list with a repeat or a word} -body {
    list [deck_failure {::subrix::deck::read_cold [file join $case_dir good] {-0.5 -0.50}}] \
        [deck_failure {::subrix::deck::read_cold [file join $case_dir good] {0 low}}]
} -match glob -result {{*bias list '-0.5 -0.50' holds a bias twice*} {*read_cold bias 'low' is not a finite number*}}

# ----------------------------------------------------------------------
puts "deck tests: run_batch on the kit"

set nx1 [::subrix::deck::cold_deck -header $header -netlists [list $wrapper] \
    -device "npn13g2_dut nx=1" -biases {0 -0.5} -title "Cold bench of npn13G2 at Nx = 1"]

test deck-5.1 {run_batch gives the kit's Ctot at 0.1 GHz, 0 V and Nx = 1} -body {
    set before $::subrix::deck::run_count
    set result [::subrix::deck::run_batch [list [list nx1 $nx1]]]
    set folder [dict get $result nx1]
    set cold [::subrix::deck::read_cold $folder {0 -0.5}]
    set capacitance [deck_basis_capacitance $cold 0]
    puts "deck tests: Im(B)/omega at 0.1 GHz, 0 V, Nx = 1 is $capacitance F"
    list [expr {$::subrix::deck::run_count - $before}] [dict get $cold stopped] \
        [llength [dict get $cold freq]] \
        [expr {abs($capacitance / 1.504236e-15 - 1) <= 1e-4}] \
        [file isfile [file join $folder complete]] \
        [file exists [file join $::subrix::deck::build_dir run [file tail $folder]]]
} -result {1 0 61 1 1 0}

test deck-5.2 {run_batch takes a second call from the cache} -body {
    set before $::subrix::deck::run_count
    set again [::subrix::deck::run_batch [list [list nx1 $nx1]]]
    list [expr {$::subrix::deck::run_count - $before}] [expr {$again eq $result}]
} -result {0 1}

test deck-5.3 {run_batch fails on an ngspice error, names the deck and caches nothing} -body {
    set deck [::subrix::deck::cold_deck -header $header -netlists [list $broken] \
        -device broken_dut -biases {0 -0.5}]
    set key [::subrix::deck::text_key $deck]
    set message [deck_failure {::subrix::deck::run_batch [list [list broken $deck]]}]
    set cache [file join $::subrix::deck::build_dir cache]
    list $message [file exists [file join $cache $key]] \
        [llength [glob -nocomplain -directory $cache $key*]]
} -match glob -result [list "*ngspice run of [file join $::subrix::deck::build_dir run]/*/deck.sp\
    failed: ngspice exited with status 1, and *ngspice.log line * reports an error:*nokit_npn*" 0 0]

test deck-5.4 {run_batch fails on an error inside .control that exits with status 0} -body {
    set deck [string map {"set stopped = 0" "set stopped = 0\nalter vnone dc = 1"} $nx1]
    set key [::subrix::deck::text_key $deck]
    set message [deck_failure {::subrix::deck::run_batch [list [list control $deck]]}]
    list $message [file exists [file join $::subrix::deck::build_dir cache $key]]
} -match glob -result {{*ngspice run of */deck.sp failed: *ngspice.log line * reports an error: Error: no such device or model name vnone*} 0}

test deck-5.5 {run_batch fails on a short result file and caches nothing} -body {
    set deck [string map {"* expect cold_y_2.txt 61 12" "* expect cold_y_2.txt 62 12"} $nx1]
    set key [::subrix::deck::text_key $deck]
    set message [deck_failure {::subrix::deck::run_batch [list [list short $deck]]}]
    list $message [file exists [file join $::subrix::deck::build_dir cache $key]]
} -match glob -result {{*ngspice run of */deck.sp failed: */cold_y_2.txt has 61 rows, expected 62*} 0}

test deck-5.6 {run_batch fails on an infinite value that ngspice writes silently} -body {
    set deck "Subrix test deck that writes an overflow
* expect overflow.txt 1 2
R1 a 0 1
V1 a 0 dc 1
.control
set numdgt=15
op
let overflow = 1e200*1e200
setscale overflow
wrdata overflow.txt overflow
.endc
.end
"
    set key [::subrix::deck::text_key $deck]
    set message [deck_failure {::subrix::deck::run_batch [list [list overflow $deck]]}]
    list $message [file exists [file join $::subrix::deck::build_dir cache $key]]
} -match glob -result {{*ngspice run of */deck.sp failed: */overflow.txt line 1 column 1 is not finite (inf)*} 0}

test deck-5.7 {a forward-biased collector stops the sweep and is cached} -body {
    set deck [::subrix::deck::cold_deck -header $header -netlists [list $flipped] \
        -device npn13g2_flipped -biases {0 -0.5 -1 -2.5}]
    set folder [dict get [::subrix::deck::run_batch [list [list flipped $deck]]] flipped]
    set cold [::subrix::deck::read_cold $folder {0 -0.5 -1 -2.5}]
    puts "deck tests: forward collector at 0.5 V draws [dict get $cold leak_max_A] A"
    list [dict get $cold stopped] [dict get $cold stop_vsc] [llength [dict get $cold leak]] \
        [expr {[dict get $cold leak_max_A] > 1e-9}] [file isfile [file join $folder complete]] \
        [llength [glob -nocomplain -directory $folder cold_y_*]]
} -result {1 -0.5 2 1 1 0}

# Run a leaky device and give its cold results
proc deck_leaky_run {name device biases} {
    set deck [::subrix::deck::cold_deck -header $::header -netlists [list $::leaky] \
        -device "leaky_dut $device" -biases $biases -ppd 1 -fstop 1e9]
    set folder [dict get [::subrix::deck::run_batch [list [list $name $deck]]] $name]
    return [list $folder [::subrix::deck::read_cold $folder $biases]]
}

# Check currents at the leak limit
#
# The bench's port sources hold 50 ohms in series even at DC, and the
# solver returns a set current only to its last digits (1 nA from a current
# source reads 9.999999999999999e-10 A). A current of exactly the limit
# cannot be made in a deck, so these cases test the bench's comparison 1e-6
# on either side, and deck-4.18 to deck-4.20 test the exact edge as read
# back.
test deck-5.8 {a current of 1 nA from a current source does not stop the sweep} -body {
    lassign [deck_leaky_run exact ic=1e-9 {0 -1}] folder cold
    set leak [dict get $cold leak_max_A]
    puts "deck tests: a set current of 1 nA reads $leak A"
    list [dict get $cold stopped] [expr {abs($leak / 1e-9 - 1) < 1e-8}] \
        [llength [dict get $cold freq]]
} -result {0 1 2}

test deck-5.9 {a current just under the limit does not stop the sweep} -body {
    lassign [deck_leaky_run under ic=[expr {1e-9 * (1 - 1e-6)}] {0 -1}] folder cold
    list [dict get $cold stopped] [llength [dict get $cold leak]]
} -result {0 2}

test deck-5.10 {a current just past the limit stops the sweep at that bias} -body {
    set resistance [expr {1e9 / (1 + 1e-6) - 50}]
    lassign [deck_leaky_run past rc=$resistance {0 -1 -2}] folder cold
    list [dict get $cold stopped] [dict get $cold stop_vsc] [llength [dict get $cold leak]] \
        [expr {abs([dict get $cold leak_max_A] / (1e-9 * (1 + 1e-6)) - 1) < 1e-8}]
} -result {1 -1 2 1}

test deck-5.11 {the leak takes the larger of the collector and base currents in both orders} -body {
    set found {}
    foreach {name device} {collector {rc=5e8 gb=0} base {rc=1e12 gb=3e-9}} {
        lassign [deck_leaky_run $name $device {0 -1}] folder cold
        set row [lindex [::subrix::deck::read_table [file join $folder cold_leak.txt] 8] 1]
        lassign $row vsc icollector vsc ibase vsc leak
        lappend found $name [dict get $cold stopped] \
            [expr {$leak == abs($icollector) ? "collector" : "base"}] \
            [expr {$leak == abs($ibase) ? "base" : "collector"}] \
            [expr {$leak == [dict get $cold leak_max_A]}]
    }
    set found
} -result {collector 1 collector collector 1 base 1 base base 1}

test deck-5.12 {a pool of four decks on two workers completes} -body {
    set jobs {}
    foreach nx {2 3 4 10} {
        lappend jobs [list nx$nx [::subrix::deck::cold_deck -header $header \
            -netlists [list $wrapper] -device "npn13g2_dut nx=$nx" -biases {0 -0.25}]]
    }
    set before $::subrix::deck::run_count
    set result [::subrix::deck::run_batch $jobs -jobs 2]
    set cold [::subrix::deck::read_cold [dict get $result nx10] {0 -0.25}]
    set capacitance [deck_basis_capacitance $cold 0]
    puts "deck tests: Im(B)/omega at 0.1 GHz, 0 V, Nx = 10 is $capacitance F"
    set complete 0
    foreach name {nx2 nx3 nx4 nx10} {
        incr complete [file isfile [file join [dict get $result $name] complete]]
    }
    list [expr {$::subrix::deck::run_count - $before}] $complete \
        [expr {abs($capacitance / 9.490044e-15 - 1) <= 1e-4}]
} -result {4 4 1}

test deck-5.13 {run_batch runs one deck given under two names once} -body {
    set deck [::subrix::deck::cold_deck -header $header -netlists [list $wrapper] \
        -device "npn13g2_dut nx=1" -biases {0}]
    set before $::subrix::deck::run_count
    set result [::subrix::deck::run_batch [list [list first $deck] [list second $deck]]]
    list [expr {$::subrix::deck::run_count - $before}] \
        [expr {[dict get $result first] eq [dict get $result second]}]
} -result {1 1}

test deck-5.14 {run_batch fails on a bad job list or option} -body {
    list [deck_failure {::subrix::deck::run_batch [list single]}] \
        [deck_failure {::subrix::deck::run_batch [list [list same $nx1] [list same $nx1]]}] \
        [deck_failure {::subrix::deck::run_batch [list [list nx1 $nx1]] -jobs 0}] \
        [deck_failure {::subrix::deck::run_batch [list [list nx1 $nx1]] -workers 2}]
} -match glob -result {{*run_batch job 1 is not a {name deck_text} pair*}\
    {*run_batch job name 'same' appears twice*}\
    {*run_batch -jobs '0' is not a positive integer*}\
    {*run_batch: Illegal option "-workers"*}}

test deck-5.15 {run_batch fails on a cache folder without its marker} -setup {
    set deck "Subrix test deck with a half cache entry\n* expect none.txt 1 2\n.end\n"
    set folder [file join $::subrix::deck::build_dir cache [::subrix::deck::text_key $deck]]
    file mkdir $folder
} -body {
    deck_failure {::subrix::deck::run_batch [list [list half $deck]]}
} -cleanup {
    file delete -force $folder
} -match glob -result {*cache folder * has no completion marker*}

test deck-5.16 {run_batch writes each run as one shell command a line} -body {
    set deck [::subrix::deck::cold_deck -header $header -netlists [list $broken] \
        -device broken_dut -biases {0}]
    deck_failure {::subrix::deck::run_batch [list [list broken $deck]]}
    set job_list [file join $::subrix::deck::build_dir run \
        jobs-[pid]-$::subrix::deck::job_serial.txt]
    set text [::subrix::deck::read_text $job_list]
    set lines [split [string trimright $text \n] \n]
    list [llength $lines] [string match "cd '*' || exit 1; env PDK='ihp-sg13g2' OMP_NUM_THREADS=1 PDK_ROOT='*' '*ngspice' -b deck.sp >ngspice.log 2>&1; echo \$? >exit_status" [lindex $lines 0]]
} -result {1 1}

test deck-5.17 {run_batch refuses a deck rendered before an input changed} -setup {
    set changing [deck_write [file join $scratch netlists changing.sp] \
"* Test wrapper that changes after rendering
.subckt changing_dut c b e s
X1 c b e s npn13G2 Nx=1
.ends
"]
} -body {
    set deck [::subrix::deck::cold_deck -header $header -netlists [list $changing] \
        -device changing_dut -biases {0}]
    deck_write $changing "* Test wrapper after its change\n.subckt changing_dut c b e s\nX1 c b e s npn13G2 Nx=2\n.ends\n"
    set before $::subrix::deck::run_count
    list [deck_failure {::subrix::deck::run_batch [list [list changing $deck]]}] \
        [expr {$::subrix::deck::run_count - $before}]
} -match glob -result {{*deck 'changing' was rendered against another version of *changing.sp (render the deck again)*} 0}

test deck-5.18 {run_batch fails on an operating point that does not converge} -setup {
    set stubborn [deck_write [file join $scratch netlists stubborn.sp] \
"* Test wrapper whose operating point cannot converge
.option itl1=5 gminsteps=0 srcsteps=0
.subckt stubborn_dut c b e s
X1 b c c c npn13G2 Nx=1
.ends
"]
} -body {
    set deck [::subrix::deck::cold_deck -header $header -netlists [list $stubborn] \
        -device stubborn_dut -biases {-3} -leak 1]
    set key [::subrix::deck::text_key $deck]
    set message [deck_failure {::subrix::deck::run_batch [list [list stubborn $deck]]}]
    puts "deck tests: $message"
    list $message \
        [file exists [file join $::subrix::deck::build_dir cache $key]]
} -match glob -result {{*ngspice run of */deck.sp failed: ngspice.log line * reports an error:*} 0}

# ----------------------------------------------------------------------
puts "deck tests: check_log"

# A log as ngspice 45 writes it for the cold bench, with the deck's title
# echoed on the Circuit line
set log_lines [list "" "" \
    "The temperature limiting function received NaN." \
    "Please check your power dissipation and improve your heat sink Rth!" \
    "    This message will be shown only once." "" \
    "Note: Starting dynamic gmin stepping" \
    "Note: Dynamic gmin stepping completed" "" \
    "Circuit: Cold bench with error terms of npn13G2" "" \
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
    "No. of Data Rows : 61" ""]

test deck-6.1 {check_log passes a deck title that holds the word error} -setup {
    set path [deck_write [file join $scratch logs title ngspice.log] [join $log_lines \n]]
} -body {
    ::subrix::deck::check_log $path
} -result {}

test deck-6.2 {check_log reports an error on a line after the title} -setup {
    set lines [linsert $log_lines 12 "Error: no such device or model name vnone"]
    set path [deck_write [file join $scratch logs later ngspice.log] [join $lines \n]]
} -body {
    ::subrix::deck::check_log $path
} -result {ngspice.log line 13 reports an error: Error: no such device or model name vnone}

# ----------------------------------------------------------------------
puts "deck tests: cache digests"

# Give the cache folder of the Nx = 1 deck
#
# The deck ran in deck-5.1, so this is a hit unless that test was skipped.
proc deck_nx1_folder {} {
    return [dict get [::subrix::deck::run_batch [list [list nx1 $::nx1]]] nx1]
}

# Damage the Nx = 1 cache entry and take it as a hit
#
# The entry is copied aside first and put back afterwards, so every case
# starts from the folder that run_batch stored. Gives the message with the
# folder written as FOLDER, and the count of runs the call started.
proc deck_damaged_hit {damage} {
    set folder [deck_nx1_folder]
    set saved [file join $::scratch saved_entry]
    file delete -force $saved
    file copy $folder $saved
    set before $::subrix::deck::run_count
    try {
        apply [list folder $damage] $folder
        set message [deck_failure {::subrix::deck::run_batch [list [list nx1 $::nx1]]}]
    } finally {
        file delete -force $folder
        file copy $saved $folder
    }
    return [list [string map [list $folder FOLDER] $message] \
        [expr {$::subrix::deck::run_count - $before}]]
}

# Read and write a file byte for byte
proc deck_read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}
proc deck_write_bytes {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

test deck-7.1 {a stored run is a hit, reads back and lists its digests for sha256sum -c} -body {
    set folder [deck_nx1_folder]
    set before $::subrix::deck::run_count
    set again [deck_nx1_folder]
    set cold [::subrix::deck::read_cold $again {0 -0.5}]
    set marker [split [string trimright [::subrix::deck::read_text \
        [file join $folder complete]] \n] \n]
    set listed {}
    foreach line [lrange $marker 1 end] {
        lappend listed [lindex [regexp -inline {^[0-9a-f]{64}  (\S+)$} $line] 1]
    }
    set present {}
    foreach path [glob -nocomplain -tails -directory $folder -types {f hidden} *] {
        lappend present $path
    }
    foreach path [glob -nocomplain -tails -directory $folder -types f *] {
        if {$path ne "complete"} {
            lappend present $path
        }
    }
    set check [exec sh -c {cd "$1" && sha256sum -c complete 2>/dev/null; echo "status $?"} \
        sh $folder]
    list [expr {$::subrix::deck::run_count - $before}] [expr {$again eq $folder}] \
        [llength [dict get $cold freq]] \
        [expr {abs([deck_basis_capacitance $cold 0] / 1.504236e-15 - 1) <= 1e-4}] \
        [lindex $marker 0] [expr {[lsort $listed] eq [lsort $present]}] \
        [lsort $listed] [string match "*cold_y_1.txt: OK*" $check] [lindex [split $check \n] end]
} -result {0 1 61 1 complete 1 {.spiceinit cold_leak.txt cold_y_1.txt cold_y_2.txt deck.sp exit_status ngspice.log} 1 {status 0}}

test deck-7.2 {a cached cold_y file cut from e-03 to e-0 is refused} -body {
    deck_damaged_hit {
        set path [file join $folder cold_y_1.txt]
        set text [deck_read_bytes $path]
        set at [string first e-03 $text]
        if {$at < 0} {
            error "cold_y_1.txt holds no e-03"
        }
        deck_write_bytes $path [string replace $text $at $at+3 e-0]
    }
} -result {{subrix: cache folder FOLDER no longer matches its digests: cold_y_1.txt changed (remove the folder and run again)} 0}

test deck-7.3 {a cached file with one byte changed in its middle is refused} -body {
    deck_damaged_hit {
        set path [file join $folder cold_leak.txt]
        set bytes [deck_read_bytes $path]
        set at [expr {[string length $bytes] / 2}]
        set old [string index $bytes $at]
        deck_write_bytes $path [string replace $bytes $at $at [expr {$old eq "7" ? "8" : "7"}]]
    }
} -result {{subrix: cache folder FOLDER no longer matches its digests: cold_leak.txt changed (remove the folder and run again)} 0}

test deck-7.4 {a cache folder with a file its marker does not list is refused} -body {
    deck_damaged_hit {
        deck_write [file join $folder notes.txt] "a note\n"
    }
} -result {{subrix: cache folder FOLDER no longer matches its digests: notes.txt is not listed (remove the folder and run again)} 0}

test deck-7.5 {a cache folder missing a listed file is refused} -body {
    deck_damaged_hit {
        file delete [file join $folder cold_y_2.txt]
    }
} -result {{subrix: cache folder FOLDER no longer matches its digests: cold_y_2.txt is missing (remove the folder and run again)} 0}

test deck-7.6 {a cache folder with a garbled digest line is refused} -body {
    deck_damaged_hit {
        set path [file join $folder complete]
        set lines [split [deck_read_bytes $path] \n]
        lset lines 2 [string range [lindex $lines 2] 1 end]
        deck_write_bytes $path [join $lines \n]
    }
} -result {{subrix: cache folder FOLDER has a completion marker whose line 3 does not parse (remove the folder and run again)} 0}

test deck-7.7 {a cache folder with a marker of the old form is refused} -body {
    deck_damaged_hit {
        deck_write [file join $folder complete] "complete\n"
    }
} -result {{subrix: cache folder FOLDER has a completion marker written without digests (remove the folder and run again)} 0}

test deck-7.8 {run_batch names the first damaged hit and counts the others} -setup {
    set nx2 [::subrix::deck::cold_deck -header $header -netlists [list $wrapper] \
        -device "npn13g2_dut nx=2" -biases {0 -0.25}]
    set jobs [list [list nx1 $nx1] [list nx2 $nx2]]
    set folders [dict values [::subrix::deck::run_batch $jobs]]
    foreach folder $folders {
        file delete -force $folder.saved
        file copy $folder $folder.saved
        deck_write [file join $folder complete] "complete\n"
    }
} -body {
    set before $::subrix::deck::run_count
    list [string map [list [lindex $folders 0] FOLDER] \
        [deck_failure {::subrix::deck::run_batch $jobs}]] \
        [expr {$::subrix::deck::run_count - $before}]
} -cleanup {
    foreach folder $folders {
        file delete -force $folder
        file rename $folder.saved $folder
    }
} -result {{subrix: cache folder FOLDER has a completion marker written without digests (remove the folder and run again) (1 more cache folders were refused)} 0}

test deck-7.9 {a cache folder with a file named oddly is refused} -body {
    list [deck_damaged_hit {
        deck_write [file join $folder -n] "a dash\n"
    }] [deck_damaged_hit {
        deck_write [file join $folder "two\nlines.txt"] "a line break\n"
    }]
} -result {{{subrix: cache folder FOLDER holds a file with an odd name '-n' (remove the folder and run again)} 0} {{subrix: cache folder FOLDER holds a file with an odd name 'two\nlines.txt' (remove the folder and run again)} 0}}

test deck-7.10 {run_batch fails when sha256sum is missing} -setup {
    set saved sha256sum
    if {[info exists ::subrix::deck::sha256sum]} {
        set saved $::subrix::deck::sha256sum
    }
    set ::subrix::deck::sha256sum nosuch-sha256sum
} -body {
    deck_failure {deck_nx1_folder}
} -cleanup {
    set ::subrix::deck::sha256sum $saved
} -result {subrix: 'nosuch-sha256sum' is not on PATH, so the digests of the cache cannot be written or checked}

test deck-7.11 {store_run refuses a run folder that holds a file named oddly or complete} -body {
    set found {}
    foreach name {-x.txt complete} {
        set run [file join $scratch odd_run]
        set entry [file join $scratch odd_cache entry]
        file delete -force $run [file dirname $entry]
        file mkdir [file dirname $entry]
        deck_write [file join $run deck.sp] "* deck\n.end\n"
        deck_write [file join $run $name] "1 2\n"
        lappend found [deck_failure {::subrix::deck::store_run $run $entry}] \
            [glob -nocomplain -directory [file dirname $entry] *]
    }
    set found
} -match glob -result {{subrix: run folder */odd_run holds a file with an odd name '-x.txt',\
    which the cache cannot list} {} {subrix: run folder */odd_run holds a file named complete,\
    which the cache's completion marker would overwrite} {}}

puts "deck tests: the Nx guard of a written view"

# Write a device view of the card's own values at Nx 10
set guard_subckt [::subrix::kit::read_subckt [file join $models sg13g2_hbt_mod.lib] npn13G2]
set guard_table [::subrix::kit::element_table $guard_subckt 10 \
    [dict get [::subrix::kit::read_section [file join $models cornerHBT.lib] hbt_typ] params] 27]
set guard_view [deck_write [file join $scratch guard npn13g2_nx10_device.sp] \
    [::subrix::kit::patch_device $guard_subckt 10 $guard_table npn13g2_nx10_device -corner typ]]

# Drop the guard lines from a copy of the view
set channel [open $guard_view r]
set guard_lines [split [read $channel] \n]
close $channel
set guard_open_view [deck_write [file join $scratch guard npn13g2_nx10_open.sp] \
    [join [lsearch -all -inline -not -regexp $guard_lines {nx_must_be_10}] \n]]

# Run a guard deck and judge it
proc deck_guard {name view nx} {
    set folder [file join $::scratch guard $name]
    set status [::subrix::deck::run_guard $folder \
        [::subrix::deck::guard_deck $::header $view npn13g2_nx10_device $nx]]
    return [list $folder $status]
}

test deck-8.1 {guard_deck fills the template with the view and the wrong Nx} -body {
    set text [::subrix::deck::guard_deck $header $guard_view npn13g2_nx10_device 9]
    list [lindex [split $text \n] 0] [regexp {\nXguard c b 0 0 npn13g2_nx10_device Nx=9\n} $text] \
        [regexp "\n\\.include \"[file normalize $guard_view]\"\n" $text] [regexp {@[A-Z_]+@} $text]
} -result {{Subrix Nx guard check of npn13g2_nx10_device with Nx = 9} 1 1 0}

test deck-8.2 {guard_deck fails on a missing view, a bad name and a bad Nx} -body {
    list [deck_failure {::subrix::deck::guard_deck $header [file join $scratch absent.sp] npn13g2_nx10_device 9}] \
        [deck_failure {::subrix::deck::guard_deck $header $guard_view {npn 10} 9}] \
        [deck_failure {::subrix::deck::guard_deck $header $guard_view npn13g2_nx10_device 0}]
} -match glob -result {{subrix: guard_deck input '*absent.sp' is not a file} {subrix: guard_deck device 'npn 10' cannot name a subcircuit} {subrix: guard_deck Nx '0' is not a positive number}}

test deck-8.3 {ngspice refuses Nx 9 on the nx10 view, and the judge says refused} -body {
    lassign [deck_guard refused $guard_view 9] folder status
    list $status [::subrix::deck::guard_outcome [file join $folder ngspice.log] $status nx_must_be_10]
} -result {1 refused}

test deck-8.4 {ngspice runs Nx 9 on a view without its guard, and the judge says accepted} -body {
    lassign [deck_guard accepted $guard_open_view 9] folder status
    list $status [::subrix::deck::guard_outcome [file join $folder ngspice.log] $status nx_must_be_10]
} -result {0 accepted}

test deck-8.5 {a stop on the guard of another geometry decides nothing} -body {
    lassign [deck_guard other $guard_view 9] folder status
    deck_failure {::subrix::deck::guard_outcome [file join $folder ngspice.log] $status nx_must_be_1}
} -match glob -result {subrix: the guard run neither stopped on rnx_must_be_1 nor ran cleanly: ngspice.log line * reports an error: *}

test deck-8.6 {a run that stops on another error decides nothing} -body {
    set folder [file join $scratch guard no_section]
    set text [string map [list ".include \"[file normalize $header]\"" "* no corner section"] \
        [::subrix::deck::guard_deck $header $guard_view npn13g2_nx10_device 9]]
    set status [::subrix::deck::run_guard $folder $text]
    deck_failure {::subrix::deck::guard_outcome [file join $folder ngspice.log] $status nx_must_be_10}
} -match glob -result {subrix: the guard run neither stopped on rnx_must_be_10 nor ran cleanly: ngspice.log line * reports an error: *vbic_cje*}

test deck-8.7 {a missing log, or a failed exit with a clean log, decides nothing} -body {
    set folder [file join $scratch guard silent]
    file mkdir $folder
    deck_write [file join $folder ngspice.log] "Circuit: quiet\nDone\n"
    list [deck_failure {::subrix::deck::guard_outcome [file join $scratch guard absent.log] 0 nx_must_be_10}] \
        [deck_failure {::subrix::deck::guard_outcome [file join $folder ngspice.log] 1 nx_must_be_10}] \
        [::subrix::deck::guard_outcome [file join $folder ngspice.log] 0 nx_must_be_10]
} -match glob -result {{subrix: the guard run left no log at *absent.log} {subrix: the guard run neither stopped on rnx_must_be_10 nor ran cleanly: ngspice exited with status 1 and no error line} accepted}

# Remove the scratch folder
file delete -force $scratch
set ::subrix::deck::build_dir $saved_build_dir

cleanupTests
