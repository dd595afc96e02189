# Kit reader and card patcher tests

source [file join [file dirname [info script]] setup.tcl]

# Report each case as it runs unless the caller chose otherwise
if {[configure -verbose] eq "body error"} {
    configure -verbose {start pass skip error}
}

set kit ihp-sg13g2
set kit_root [::subrix::kit::root $kit]
set models [file join $kit_root libs.tech ngspice models]
set corner_lib [file join $models cornerHBT.lib]
set model_lib [file join $models sg13g2_hbt_mod.lib]
set spiceinit [file join $kit_root libs.tech ngspice .spiceinit]

# Make a scratch folder for written inputs and decks
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set scratch [file join $::env(TMPDIR) subrix-kit-test-[pid]]
} else {
    set scratch [file join /tmp subrix-kit-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
puts "kit tests write scratch files to $scratch"

# Write a text file into the scratch folder
proc write_scratch {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding iso8859-1
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy the lines of one kit section or subcircuit
proc kit_lines {path first_pattern last_pattern} {
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines $first_pattern]
    set last [lsearch -start $first -regexp $lines $last_pattern]
    if {$first < 0 || $last < 0} {
        error "kit_lines: '$first_pattern' or '$last_pattern' not found in $path"
    }
    return [lrange $lines $first $last]
}

# Copy the kit's hbt_typ section with extra lines before its include
proc typ_section_with {name extra} {
    set lines [kit_lines $::corner_lib {^\.LIB hbt_typ\s*$} {^\.ENDL hbt_typ\s*$}]
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> target]} {
            foreach added $extra {
                lappend out $added
            }
            lappend out ".include [file join $::models $target]"
        } else {
            lappend out $line
        }
    }
    return [write_scratch $name "[join $out \n]\n"]
}

# Copy the kit's npn13G2 with one line replaced
proc garbled_subckt {name pattern replacement} {
    set lines [kit_lines $::model_lib {^\.subckt npn13G2 } {^\.ends npn13G2\s*$}]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "garbled_subckt: '$pattern' not found"
    }
    set lines [lreplace $lines $index $index {*}$replacement]
    return [write_scratch $name "[join $lines \n]\n"]
}

# Compare two numbers to a relative tolerance
proc near {value expected tolerance} {
    if {$expected == 0} {
        return [expr {abs($value) <= $tolerance}]
    }
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Run an error case and keep its message
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, result '$message'"
}

# Run an ngspice deck and read Y11 and Y12
#
# Returns one {f re11 im11 re12 im12} row per frequency. A failed run, an
# error line in the log or a short output file fails the caller.
proc run_sp {name device_lines} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force $::spiceinit [file join $folder .spiceinit]
    set deck [list \
        "* kit test deck $name" \
        ".lib $::corner_lib hbt_typ" \
        {*}$device_lines \
        ".option gmin=1e-20" \
        "Vc c 0 dc 0.5 ac 1 portnum 1 z0 50" \
        "Vb b 0 dc 0 ac 1 portnum 2 z0 50" \
        ".control" \
        "set numdgt=15" \
        "sp dec 1 1e9 1e10" \
        "wrdata $name.txt Y_1_1 Y_1_2" \
        ".endc" \
        ".end"]
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $deck \n]
    close $channel

    puts "  running ngspice on $name.sp"
    set here [pwd]
    cd $folder
    try {
        exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $name.sp > $name.log 2>@1
    } on error {message} {
        error "ngspice failed on $folder/$name.sp: $message"
    } finally {
        cd $here
    }

    set channel [open [file join $folder $name.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "ngspice reported '$line' in $folder/$name.log"
    }
    set output [file join $folder $name.txt]
    if {![file isfile $output]} {
        error "ngspice wrote no $output"
    }
    set channel [open $output r]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[llength $line] != 6} {
            close $channel
            error "ngspice output $output has the row '$line'"
        }
        lassign $line frequency re11 im11 frequency2 re12 im12
        lappend rows [list $frequency $re11 $im11 $re12 $im12]
    }
    close $channel
    if {[llength $rows] != 2} {
        error "ngspice output $output has [llength $rows] rows, not 2"
    }
    return $rows
}

# Find the worst relative difference of Y11 and Y12 between two runs
proc worst_y_difference {rows reference} {
    set worst 0.0
    foreach row $rows base $reference {
        lassign $row f re11 im11 re12 im12
        lassign $base f0 base_re11 base_im11 base_re12 base_im12
        if {$f != $f0} {
            error "frequency $f against $f0"
        }
        foreach {re im base_re base_im} [list $re11 $im11 $base_re11 $base_im11 \
                $re12 $im12 $base_re12 $base_im12] {
            set scale [expr {hypot($base_re, $base_im)}]
            set difference [expr {hypot($re - $base_re, $im - $base_im) / $scale}]
            if {$difference > $worst} {
                set worst $difference
            }
        }
    }
    return $worst
}

# Read the kit once for the cases below
set typ [::subrix::kit::read_section $corner_lib hbt_typ]
set wcs [::subrix::kit::read_section $corner_lib hbt_wcs]
set bcs [::subrix::kit::read_section $corner_lib hbt_bcs]
set typ_multipliers [dict get $typ params]
set npn [::subrix::kit::read_subckt $model_lib npn13G2]

# Check the kit root

test kit-1.1 {the installed kit is found with its corner file} -body {
    set found [::subrix::kit::root ihp-sg13g2]
    list [expr {$found eq [file normalize [file join $::env(PDK_ROOT) ihp-sg13g2]]}] \
        [file isfile [file join $found libs.tech ngspice models cornerHBT.lib]]
} -result {1 1}

test kit-1.2 {a kit that is not installed fails and lists the installed ones} -body {
    failure {::subrix::kit::root nokit}
} -match glob -result "subrix: kit 'nokit' is not installed under $::env(PDK_ROOT) (installed kits with an HBT corner file: *ihp-sg13g2*)"

test kit-1.3 {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    failure {::subrix::kit::root ihp-sg13g2}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {subrix: PDK_ROOT is not set*}

test kit-1.4 {a kit name that holds a path fails} -body {
    failure {::subrix::kit::root ihp-sg13g2/../ihp-sg13g2}
} -match glob -result {subrix: kit 'ihp-sg13g2/../ihp-sg13g2' is not installed*}

test kit-1.5 {a PDK_ROOT without kits lists none} -setup {
    set saved $::env(PDK_ROOT)
    file mkdir [file join $scratch empty_root ihp-sg13g2]
    set ::env(PDK_ROOT) [file join $scratch empty_root]
} -body {
    failure {::subrix::kit::root ihp-sg13g2}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {subrix: kit 'ihp-sg13g2' is not installed under *empty_root (installed kits with an HBT corner file: none)}

# Check the corner names

test kit-2.1 {the three corners map onto their sections} -body {
    lmap corner {typ bcs wcs} {::subrix::kit::section_name $corner}
} -result {hbt_typ hbt_bcs hbt_wcs}

test kit-2.2 {an unknown corner fails and names the known ones} -body {
    list [failure {::subrix::kit::section_name tt}] \
        [failure {::subrix::kit::section_name nokit_corner}]
} -result {{subrix: unknown corner 'tt' (known corners: typ, bcs, wcs)} {subrix: unknown corner 'nokit_corner' (known corners: typ, bcs, wcs)}}

# Read the corner sections

test kit-3.1 {hbt_typ gives unit multipliers and the model include} -body {
    list [dict get $typ params vbic_cjcp] [dict get $typ params vbic_rcx] \
        [dict size [dict get $typ params]] \
        [expr {[dict get $typ includes] eq [list [file normalize $model_lib]]}]
} -result {1.0 1.0 16 1}

test kit-3.2 {hbt_bcs and hbt_wcs give their cjcp multipliers} -body {
    list [dict get $bcs params vbic_cjcp] [dict get $wcs params vbic_cjcp] \
        [dict get $wcs params vbic_rcx]
} -result {0.89 1.11 1.21}

test kit-3.3 {hbt_typ_mismatch is refused for its agauss include} -body {
    failure {::subrix::kit::read_section $corner_lib hbt_typ_mismatch}
} -match glob -result "subrix: section hbt_typ_mismatch of $corner_lib draws new random values on each run (*sg13g2_hbt_mod_mismatch.lib line * calls agauss)*"

test kit-3.4 {hbt_typ_stat is refused for its gauss include} -body {
    failure {::subrix::kit::read_section $corner_lib hbt_typ_stat}
} -match glob -result "subrix: section hbt_typ_stat of $corner_lib draws new random values on each run (*sg13g2_hbt_stat.lib line * calls gauss)*"

test kit-3.5 {the other mismatch sections are refused as well} -body {
    lmap section {hbt_bcs_mismatch hbt_wcs_mismatch} {
        string match {*draws new random values*} \
            [failure {::subrix::kit::read_section $corner_lib $section}]
    }
} -result {1 1}

test kit-3.6 {a section whose own text calls agauss is refused with its line} -body {
    set path [typ_section_with own_agauss.lib {{.param vbic_extra = 'agauss(1, 0.1, 3)'}}]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {subrix: section hbt_typ of *own_agauss.lib draws new random values on each run (*own_agauss.lib line 20 calls agauss)*}

test kit-3.7 {an upper-case GAUSS in the section is refused} -body {
    set path [typ_section_with own_gauss_upper.lib {{.param vbic_extra = 'GAUSS(1, 0.1, 3)'}}]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {*draws new random values on each run (*own_gauss_upper.lib line 20 calls GAUSS)*}

test kit-3.8 {a gauss two includes deep is refused} -body {
    write_scratch deep/inner.lib ".param vbic_deep = 'gauss(1, 0.1, 3)'\n"
    write_scratch deep/outer.lib "* outer include\n.include inner.lib\n"
    set path [typ_section_with deep/deep.lib {{.include outer.lib}}]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {*draws new random values on each run (*deep/inner.lib line 1 calls gauss)*}

test kit-3.9 {an aunif call in an include is refused} -body {
    write_scratch unif/draw.lib ".param vbic_draw = 'aunif(1, 0.1)'\n"
    set path [typ_section_with unif/unif.lib {{.include draw.lib}}]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {*draws new random values on each run (*unif/draw.lib line 1 calls aunif)*}

test kit-3.10 {a missing section fails} -body {
    failure {::subrix::kit::read_section $corner_lib hbt_nokit}
} -result "subrix: section hbt_nokit is missing from $corner_lib"

test kit-3.11 {a missing include fails} -body {
    set path [typ_section_with missing_include.lib {{.include nokit_models.lib}}]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {subrix: section hbt_typ of *missing_include.lib line 20 includes *nokit_models.lib, which does not exist}

test kit-3.12 {a missing include deeper down fails} -body {
    write_scratch nested/outer.lib ".include nokit_inner.lib\n"
    set path [typ_section_with nested/nested.lib {{.include outer.lib}}]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {subrix: *nested/outer.lib line 1 includes *nokit_inner.lib, which does not exist}

test kit-3.13 {a line the reader does not know fails} -body {
    set path [typ_section_with unknown_line.lib {{.lib other.lib hbt_typ}}]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {subrix: cannot read line 20 of *unknown_line.lib in section hbt_typ: '.lib other.lib hbt_typ'}

test kit-3.14 {a section without .ENDL fails} -body {
    set path [write_scratch open_section.lib ".LIB hbt_typ\n.param vbic_cjcp = 1.0\n"]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {subrix: section hbt_typ of *open_section.lib (line 1) has no .ENDL}

test kit-3.15 {lower-case keywords and continuation lines are read} -body {
    set path [write_scratch lower.lib ".lib hbt_typ\n.param vbic_cjcp = 1.0\n+ vbic_rcx = 2.0\n.endl hbt_typ\n"]
    dict get [::subrix::kit::read_section $path hbt_typ] params
} -result {vbic_cjcp 1.0 vbic_rcx 2.0}

test kit-3.16 {the section name must match exactly} -body {
    failure {::subrix::kit::read_section $corner_lib HBT_TYP}
} -match glob -result {subrix: section HBT_TYP is missing from *}

test kit-3.17 {a section closed under another name fails} -body {
    set path [write_scratch wrong_end.lib ".LIB hbt_typ\n.param vbic_cjcp = 1.0\n.ENDL hbt_bcs\n"]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {subrix: section hbt_typ of *wrong_end.lib (line 1) is closed by '.ENDL hbt_bcs' at line 3}

test kit-3.18 {a section that opens another section fails} -body {
    set path [write_scratch nested_section.lib ".LIB hbt_typ\n.LIB hbt_bcs\n.ENDL hbt_typ\n"]
    failure {::subrix::kit::read_section $path hbt_typ}
} -match glob -result {subrix: section hbt_typ of *nested_section.lib (line 1) holds another .LIB at line 2 before its .ENDL}

# Read the subcircuits

test kit-4.1 {npn13G2 is read with its ports, transistor and card name} -body {
    list [dict get $npn name] [dict get $npn ports] [dict get $npn instance] \
        [dict get $npn model_name] [dict get $npn model_type] [dict get $npn line]
} -result {npn13G2 {c b e bn} {Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1} npn13G2_NX_vbic npn 41}

test kit-4.2 {the parameters of npn13G2 are joined across continuation lines} -body {
    dict get $npn params
} -result {Nx 1 dtemp 0 Ny 1 le 0.96e-6 we 0.12e-6 El le*1e6 selft 1 sw_nqs 0}

test kit-4.3 {the card of npn13G2 holds its substrate entries} -body {
    set card [dict get $npn card]
    list [dict size $card] [lindex [dict keys $card] 0] [dict get $card cjcp] \
        [dict get $card ps] [dict get $card ms] [dict get $card rs] [dict get $card rbp] \
        [dict get $card tf]
} -result {89 level 4.56E-15*(Nx*0.25)**0.8*vbic_cjcp 0.46 0.23 1 5.5*(4/Nx) 2.08E-13*vbic_tf*((temper+273)/300)**0.7}

test kit-4.4 {the elements of npn13G2 are read} -body {
    dict get $npn elements
} -result {Rsub {nodes {s1 bn} value 300+100*Nx} Csub {nodes {s1 bn} value 2.30E-14-(1.50E-15*Nx)} Rt {nodes {t 0} value 1e9}}

test kit-4.5 {the raw lines run from .subckt to .ends} -body {
    set lines [dict get $npn lines]
    list [string trim [lindex $lines 0]] [lindex $lines end] [llength $lines]
} -result {{.subckt npn13G2 c b e bn} {.ends npn13G2} 104}

test kit-4.6 {npn13G2l is read on its own and its card differs} -body {
    set long [::subrix::kit::read_subckt $model_lib npn13G2l]
    list [dict get $long model_name] [dict get $long params le] \
        [dict get $long card rs] [dict get $long elements Rsub value] \
        [expr {[dict get $long card cjcp] ne [dict get $npn card cjcp]}]
} -result {npn13G2l_NX_vbic 2.50e-6 1*(2.5/El)*(4/Nx) (300+(400*Nx))*(El/2.5)**0.5 1}

test kit-4.7 {npn13G2_5t is read on its own with its fifth port} -body {
    set five [::subrix::kit::read_subckt $model_lib npn13G2_5t]
    list [dict get $five name] [dict get $five ports]
} -result {npn13G2_5t {c b e bn t}}

test kit-4.8 {a missing subcircuit fails} -body {
    failure {::subrix::kit::read_subckt $model_lib npn13G2_nokit}
} -result "subrix: subcircuit npn13G2_nokit is missing from $model_lib"

test kit-4.9 {an unclosed quote in the card fails with its line} -body {
    set path [garbled_subckt unclosed.lib {^\+ cjcp = } {{+ cjcp = '4.56E-15*(Nx*0.25)**0.8}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line 28 of *unclosed.lib: the value ''4.56E-15*(Nx*0.25)**0.8' is not closed by '}

test kit-4.10 {a card line without an equals sign fails} -body {
    set path [garbled_subckt no_equals.lib {^\+ rs = 1} {{+ rs 1}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line * of *no_equals.lib: expected 'name = value' at 'rs 1'}

test kit-4.11 {an element the reader does not know fails} -body {
    set path [garbled_subckt inductor.lib {^Rt } {{Lt t 0 1n}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line * of *inductor.lib: 'Lt t 0 1n'}

test kit-4.12 {a resistor with extra text fails} -body {
    set path [garbled_subckt resistor.lib {^Rt } {{Rt t 0 R = 1e9 tc1=0.1}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line * of *resistor.lib: 'Rt t 0 R = 1e9 tc1=0.1' carries 'tc1=0.1' after its value}

test kit-4.13 {a card entry set twice fails} -body {
    set path [garbled_subckt twice.lib {^\+ rs = 1} {{+ rs = 1} {+ RS = 2}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line * of *twice.lib: card entry rs is set twice}

test kit-4.14 {a subcircuit without .ends fails} -body {
    set lines [kit_lines $model_lib {^\.subckt npn13G2 } {^Rt }]
    set path [write_scratch no_ends.lib "[join $lines \n]\n"]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: subcircuit npn13G2 of *no_ends.lib (line 1) has no .ends}

test kit-4.15 {a transistor that does not use the card fails} -body {
    set path [garbled_subckt other_card.lib {^Qnpn13G2 } {{Qnpn13G2 c b e s1 t other_vbic dtemp=dtemp m=1}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: transistor 'Qnpn13G2 c b e s1 t other_vbic dtemp=dtemp m=1' of npn13G2 in *other_card.lib does not use the card npn13G2_NX_vbic}

test kit-4.16 {a missing model file fails} -body {
    failure {::subrix::kit::read_subckt [file join $scratch nokit_models.lib] npn13G2}
} -match glob -result {subrix: file *nokit_models.lib does not exist}

test kit-4.17 {parameters on the .subckt line fail} -body {
    set path [garbled_subckt subckt_params.lib {^\.subckt } {{.subckt npn13G2 c b e bn params: Nx=1}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line 1 of *subckt_params.lib: parameters on the .subckt line are not read}

test kit-4.18 {a subcircuit inside the subcircuit fails} -body {
    set path [garbled_subckt nested_subckt.lib {^Rt } {{.subckt inner a b} {.ends inner}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: subcircuit npn13G2 of *nested_subckt.lib (line 1) holds another .subckt at line *}

test kit-4.19 {a second card or transistor fails} -body {
    set card_path [garbled_subckt two_cards.lib {^Rt } {{Rt t 0 R = 1e9} {.model other_vbic npn} {+ level = 9}}]
    set transistor_path [garbled_subckt two_transistors.lib {^Rt } {{Rt t 0 R = 1e9} {Qother c b e s1 t npn13G2_NX_vbic}}]
    list [failure {::subrix::kit::read_subckt $card_path npn13G2}] \
        [failure {::subrix::kit::read_subckt $transistor_path npn13G2}]
} -match glob -result {{subrix: cannot read line * of *two_cards.lib: a second .model in one subcircuit is not read} {subrix: cannot read line * of *two_transistors.lib: a second transistor in one subcircuit is not read}}

test kit-4.20 {a continuation line right after .subckt fails} -body {
    set path [garbled_subckt early_plus.lib {^\.param Nx=1 } {{+Nx=1 dtemp=0}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line 2 of *early_plus.lib: '+Nx=1 dtemp=0' continues no statement}

test kit-4.21 {a parameter set twice fails} -body {
    set path [garbled_subckt param_twice.lib {^\+selft=1} {{+selft=1 NX=2}}]
    failure {::subrix::kit::read_subckt $path npn13G2}
} -match glob -result {subrix: cannot read line * of *param_twice.lib: parameter NX is set twice}

# Evaluate expressions

test kit-5.1 {SPICE suffixes scale numbers} -body {
    set results {}
    foreach {text expected} {1.5f 1.5e-15 2meg 2e6 2MEG 2e6 3k 3e3 4u 4e-6 5n 5e-9 6p 6e-12 \
            7m 7e-3 7M 7e-3 1g 1e9 1t 1e12 1mil 25.4e-6 1.5F 1.5e-15 4.56E-15 4.56e-15 .00E-04 0} {
        lappend results [near [::subrix::kit::evaluate $text {}] $expected 1e-15]
    }
    set results
} -result [lrepeat 15 1]

test kit-5.2 {identifiers are bound without regard to case} -body {
    ::subrix::kit::evaluate {NX*vBic_CJCP + nx} {Nx 10 vbic_cjcp 1.11}
} -result 21.1

test kit-5.3 {an unknown identifier fails and is named} -body {
    failure {::subrix::kit::evaluate {Nx*vbic_nokit} {Nx 10}}
} -result {subrix: unknown identifier 'vbic_nokit' in 'Nx*vbic_nokit'}

test kit-5.4 {garbled expressions fail} -body {
    lmap text {{1+*2} {(1} {2 3} {$x} {[exit]} {1e} {2x} {'1'} {} {1;2}} {
        string match {subrix: *} [failure {::subrix::kit::evaluate $text {x 1}}]
    }
} -result [lrepeat 10 1]

test kit-5.5 {integer literals divide as reals} -body {
    list [::subrix::kit::evaluate {4/10} {}] [::subrix::kit::evaluate {(4/Nx)} {Nx 10}]
} -result {0.4 0.4}

test kit-5.6 {a leading zero is read as decimal} -body {
    ::subrix::kit::evaluate {010+08} {}
} -result 18.0

test kit-5.7 {math functions stay functions} -body {
    ::subrix::kit::evaluate {sqrt(4)+exp(0)+abs(-2)+max(1,3)+min(2,-5)+ln(1)+log10(100)+pow(2,3)} {}
} -result 13.0

test kit-5.8 {a random or unknown function fails} -body {
    list [failure {::subrix::kit::evaluate {gauss(1,0.1,3)} {}}] \
        [failure {::subrix::kit::evaluate {exit(1)} {}}]
} -result {{subrix: unknown function 'gauss' in 'gauss(1,0.1,3)'} {subrix: unknown function 'exit' in 'exit(1)'}}

test kit-5.9 {** and ^ are powers} -body {
    list [near [::subrix::kit::evaluate {(Nx*0.25)**0.8} {Nx 1}] [expr {pow(0.25, 0.8)}] 1e-15] \
        [::subrix::kit::evaluate {2^3} {}] [::subrix::kit::evaluate {(2**3)**2} {}]
} -result {1 8.0 64.0}

test kit-5.10 {signs that ngspice reads differently fail} -body {
    lmap text {{-x**2} {2*-x} {2**3**2} {1>0 ? -x : 0} {--x} {2**-1} {-(x)**2} {-sqrt(x)**2}} {
        string match {subrix: cannot evaluate*} [failure {::subrix::kit::evaluate $text {x 3}}]
    }
} -result [lrepeat 8 1]

test kit-5.11 {signs that ngspice reads alike are accepted} -body {
    lmap text {{-x+20} {(-x)**2} {max(2,-x)+5} {1>0 ? (-x+20) : 0} {-0.50} {x-2**2}} {
        ::subrix::kit::evaluate $text {x 3}
    }
} -result {17.0 9.0 7.0 17.0 -0.5 -1.0}

test kit-5.12 {a bound value that is not a number fails} -body {
    list [failure {::subrix::kit::evaluate {x+1} {x abc}}] \
        [failure {::subrix::kit::evaluate {x+1} {x 0x10}}]
} -result {{subrix: the value of 'x' is 'abc', which is not a finite number} {subrix: the value of 'x' is '0x10', which is not a finite number}}

test kit-5.13 {a division by zero fails} -body {
    failure {::subrix::kit::evaluate {1/(x-x)} {x 3}}
} -match glob -result {subrix: *}

test kit-5.14 {the kit's transit time law follows temper} -body {
    list [::subrix::kit::evaluate [dict get $npn card tf] {vbic_tf 1.0 temper 27}] \
        [near [::subrix::kit::evaluate [dict get $npn card tf] {vbic_tf 1.0 temper 127}] \
            [expr {2.08e-13 * pow(400.0 / 300.0, 0.7)}] 1e-12]
} -result {2.08e-13 1}

# Evaluate the card

test kit-6.1 {the card and elements are evaluated at Nx 10} -body {
    set numbers [::subrix::kit::card_values $npn 10 $typ_multipliers 27]
    list [near [dict get $numbers cjcp] [expr {4.56e-15 * pow(2.5, 0.8)}] 1e-12] \
        [near [dict get $numbers rbp] 2.2 1e-12] [dict get $numbers Rsub] \
        [near [dict get $numbers Csub] 8e-15 1e-12] [dict get $numbers Rt] \
        [dict get $numbers tnom] [dict size $numbers]
} -result {1 1 1300.0 1 1000000000.0 27.0 92}

test kit-6.2 {later parameters use earlier ones} -body {
    set long [::subrix::kit::read_subckt $model_lib npn13G2l]
    set numbers [::subrix::kit::card_values $long 2 $typ_multipliers 27]
    list [near [dict get $numbers rs] 2.0 1e-12] [near [dict get $numbers Rsub] 1100.0 1e-12]
} -result {1 1}

test kit-6.3 {Nx must be a positive number} -body {
    lmap nx {0 -1 ten} {
        failure {::subrix::kit::card_values $npn $nx $typ_multipliers 27}
    }
} -result {{subrix: Nx '0' for npn13G2 is not a positive number} {subrix: Nx '-1' for npn13G2 is not a positive number} {subrix: Nx 'ten' for npn13G2 is not a positive number}}

test kit-6.4 {a missing corner multiplier fails and is named} -body {
    failure {::subrix::kit::card_values $npn 10 {} 27}
} -result {subrix: card entry cje of npn13G2: subrix: unknown identifier 'vbic_cje' in '8.418E-15*(Nx*0.25)**0.975*vbic_cje'}

test kit-6.5 {a kit subcircuit needs its Nx} -body {
    failure {::subrix::kit::card_values $npn {} $typ_multipliers 27}
} -result {subrix: subcircuit npn13G2 has an Nx parameter, so Nx must be given}

test kit-6.6 {a corner multiplier that cannot be evaluated fails and is named} -body {
    failure {::subrix::kit::card_values $npn 10 {vbic_cje nokit_value} 27}
} -result {subrix: corner parameter vbic_cje: subrix: unknown identifier 'nokit_value' in 'nokit_value'}

test kit-6.7 {a temperature that is not a number fails} -body {
    failure {::subrix::kit::card_values $npn 10 $typ_multipliers hot}
} -result {subrix: temperature 'hot' for npn13G2 is not a number}

test kit-6.8 {an element named like a card entry fails} -body {
    set clash $npn
    dict set clash card rsub 1
    failure {::subrix::kit::card_values $clash 10 $typ_multipliers 27}
} -result {subrix: element Rsub of npn13G2 has the name of a card entry}

# Form the substrate element table

test kit-7.1 {the table at Nx 1, typ and 27 C holds the hand values} -body {
    set table [::subrix::kit::element_table $npn 1 $typ_multipliers 27]
    list [near [dict get $table cjs] [expr {4.56e-15 * pow(0.25, 0.8)}] 1e-9] \
        [expr {abs([dict get $table cjs] - 1.504e-15) < 0.0005e-15}] \
        [near [dict get $table Rsu] 401.0 1e-9] [near [dict get $table Csu] 21.5e-15 1e-9] \
        [near [dict get $table Rcx] 74.0 1e-9] [dict get $table vds] [dict get $table zs] \
        [dict get $table ajs] [dict get $table fc] [dict get $table Cscp] \
        [dict get $table carried]
} -result {1 1 1 1 1 0.46 0.23 -0.5 0.8 0.0 {cjcp ps ms rs rcx rbp Rsub Csub}}

test kit-7.2 {the table at Nx 10, typ and 27 C holds the hand values} -body {
    set table [::subrix::kit::element_table $npn 10 $typ_multipliers 27]
    list [near [dict get $table cjs] [expr {4.56e-15 * pow(2.5, 0.8)}] 1e-9] \
        [expr {abs([dict get $table cjs] - 9.49e-15) < 0.005e-15}] \
        [near [dict get $table Rsu] 1301.0 1e-9] [near [dict get $table Csu] 8e-15 1e-9] \
        [near [dict get $table Rcx] 7.4 1e-9] \
        [near [dict get $table cjep] [expr {3.56e-15 * 2.5}] 1e-9] \
        [near [dict get $table rbx] [expr {6.93 * pow(0.4, 0.95)}] 1e-9]
} -result {1 1 1 1 1 1 1}

test kit-7.3 {the table at wcs and bcs carries the cjcp multiplier} -body {
    set worst [::subrix::kit::element_table $npn 1 [dict get $wcs params] 27]
    set best [::subrix::kit::element_table $npn 1 [dict get $bcs params] 27]
    list [near [dict get $worst cjs] [expr {4.56e-15 * pow(0.25, 0.8) * 1.11}] 1e-9] \
        [near [dict get $best cjs] [expr {4.56e-15 * pow(0.25, 0.8) * 0.89}] 1e-9] \
        [near [dict get $worst Rcx] [expr {13.0 * 4 * 1.21 + 5.5 * 4}] 1e-9] \
        [near [dict get $worst Rsu] 401.0 1e-9]
} -result {1 1 1 1}

test kit-7.4 {a card without cjcp fails} -body {
    set broken $npn
    dict unset broken card cjcp
    failure {::subrix::kit::element_table $broken 1 $typ_multipliers 27}
} -match glob -result {subrix: subcircuit npn13G2 of * has no cjcp, so its substrate element table cannot be formed}

test kit-7.5 {a subcircuit without Csub fails} -body {
    set broken $npn
    dict unset broken elements Csub
    failure {::subrix::kit::element_table $broken 1 $typ_multipliers 27}
} -match glob -result {subrix: subcircuit npn13G2 of * has no Csub, so *}

# Write the device view

set extracted {cjs 9.0e-15 vds 0.5 zs 0.3 Rsu 1200.0 Csu 7.0e-15 Cscp 0.2e-15}
set own_table [::subrix::kit::element_table $npn 10 $typ_multipliers 27]

test kit-8.1 {the device view reads back with Nx fixed inside} -body {
    set text [::subrix::kit::patch_device $npn 10 $extracted npn13g2_nx10_device -corner typ]
    set path [write_scratch view/npn13g2_nx10_device.sp $text]
    set view [::subrix::kit::read_subckt $path npn13g2_nx10_device]
    list [dict get $view name] [dict get $view ports] \
        [lsearch -nocase [dict keys [dict get $view params]] nx] \
        [dict keys [dict get $view params]] \
        [expr {[dict keys [dict get $view card]] eq [dict keys [dict get $npn card]]}] \
        [dict get $view elements Cscp nodes] [dict get $view instance]
} -result {npn13g2_nx10_device {c b e bn} -1 {dtemp Ny le we El selft sw_nqs} 1 {c bn} {Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1}}

test kit-8.2 {the device view carries the extracted values} -body {
    set path [file join $scratch view npn13g2_nx10_device.sp]
    set view [::subrix::kit::read_subckt $path npn13g2_nx10_device]
    set numbers [::subrix::kit::card_values $view {} $typ_multipliers 27]
    list [near [dict get $numbers cjcp] 9.0e-15 1e-14] [dict get $numbers ps] \
        [dict get $numbers ms] \
        [near [expr {[dict get $numbers Rsub] + [dict get $numbers rs]}] 1200.0 1e-14] \
        [near [dict get $numbers Csub] 7.0e-15 1e-14] \
        [near [dict get $numbers Cscp] 0.2e-15 1e-14]
} -result {1 0.5 0.3 1 1 1}

test kit-8.3 {every other card entry and element keeps its kit value} -body {
    set path [file join $scratch view npn13g2_nx10_device.sp]
    set view [::subrix::kit::read_subckt $path npn13g2_nx10_device]
    set patched [::subrix::kit::card_values $view {} $typ_multipliers 27]
    set kit_numbers [::subrix::kit::card_values $npn 10 $typ_multipliers 27]
    set differing {}
    dict for {key value} $kit_numbers {
        if {![dict exists $patched $key] || [dict get $patched $key] != $value} {
            lappend differing $key
        }
    }
    set differing
} -result {cjcp ps ms Rsub Csub}

test kit-8.4 {the text names its origin, keeps the corner multipliers and writes fF} -body {
    set text [::subrix::kit::patch_device $npn 10 $extracted npn13g2_nx10_device -corner typ]
    set lines [split $text \n]
    set body [lsearch -all -inline -not -regexp $lines {^\*}]
    list [string match {* npn13g2_nx10_device, device view generated by subrix *, do not edit} [lindex $lines 0]] \
        [string match "* Source $model_lib, subcircuit npn13G2 at line 41, Nx 10 fixed inside, corner typ, temperature 27 C" [lindex $lines 1]] \
        [llength [lsearch -all -regexp $lines {^\* Replaced (cjcp|ps|ms|Rsub|Csub) }]] \
        [llength [lsearch -all -regexp $body {(?i)\mnx\M}]] \
        [lsearch -inline -regexp $body {^\+ cjcp = }] \
        [lsearch -inline -regexp $body {^Csub }] [lsearch -inline -regexp $body {^Cscp }] \
        [lsearch -inline -regexp $body {^Rsub }] \
        [lsearch -inline -regexp $body {^\+ cje = }]
} -result {1 1 5 0 {+ cjcp = 9f} {Csub s1 bn C = 7f} {Cscp c bn 0.2f} {Rsub s1 bn R = 1199} {+ cje = '8.418E-15*(10*0.25)**0.975*vbic_cje'}}

test kit-8.5 {capacitances keep 15 significant digits} -body {
    set values [dict replace $extracted cjs 9.49110656438135e-15 Csu 1.23456789012345e-15]
    set text [::subrix::kit::patch_device $npn 10 $values npn13g2_nx10_device]
    list [regexp -line -inline {^\+ cjcp = .*$} $text] [regexp -line -inline {^Csub .*$} $text] \
        [regexp -line -inline {corner not given} $text]
} -result {{{+ cjcp = 9.49110656438135f}} {{Csub s1 bn C = 1.23456789012345f}} {{corner not given}}}

test kit-8.6 {npn13G2l is patched with El and Nx kept apart} -body {
    set long [::subrix::kit::read_subckt $model_lib npn13G2l]
    set table [::subrix::kit::element_table $long 2 $typ_multipliers 27]
    set text [::subrix::kit::patch_device $long 2 $table npn13g2l_nx2_device]
    set path [write_scratch view/npn13g2l_nx2_device.sp $text]
    set view [::subrix::kit::read_subckt $path npn13g2l_nx2_device]
    set patched [::subrix::kit::card_values $view {} $typ_multipliers 27]
    set kit_numbers [::subrix::kit::card_values $long 2 $typ_multipliers 27]
    set differing {}
    dict for {key value} $kit_numbers {
        if {![near [dict get $patched $key] $value 1e-14]} {
            lappend differing $key
        }
    }
    list [dict keys [dict get $view params]] $differing [dict get $patched Cscp]
} -result {{le dtemp Ny we El selft sw_nqs} {} 0.0}

test kit-8.7 {ngspice gives the kit's admittance for the device view of the card's own values} -body {
    set text [::subrix::kit::patch_device $npn 10 $own_table npn13g2_nx10_device -corner typ]
    set view_path [write_scratch sp_own/npn13g2_nx10_device.sp $text]
    set kit_rows [run_sp kit_nx10 {{X1 c b 0 0 npn13G2 Nx=10}}]
    set view_rows [run_sp view_nx10 [list ".include $view_path" {X1 c b 0 0 npn13g2_nx10_device}]]
    set worst [worst_y_difference $view_rows $kit_rows]
    puts "  worst relative Y difference, view against kit: $worst"
    expr {$worst <= 1e-9}
} -result 1

test kit-8.8 {ngspice sees a changed Csu in the device view} -body {
    set values [dict replace $own_table Csu [expr {2 * [dict get $own_table Csu]}]]
    set text [::subrix::kit::patch_device $npn 10 $values npn13g2_nx10_device]
    set view_path [write_scratch sp_changed/npn13g2_nx10_device.sp $text]
    set kit_rows [run_sp kit_nx10_again {{X1 c b 0 0 npn13G2 Nx=10}}]
    set view_rows [run_sp view_changed [list ".include $view_path" {X1 c b 0 0 npn13g2_nx10_device}]]
    set worst [worst_y_difference $view_rows $kit_rows]
    puts "  worst relative Y difference with Csu doubled: $worst"
    expr {$worst > 1e-6}
} -result 1

test kit-8.9 {ngspice ignores an Nx given to the device view} -body {
    set view_path [file join $scratch sp_own npn13g2_nx10_device.sp]
    set plain [run_sp view_plain [list ".include $view_path" {X1 c b 0 0 npn13g2_nx10_device}]]
    set given [run_sp view_nx4 [list ".include $view_path" {X1 c b 0 0 npn13g2_nx10_device Nx=4}]]
    set kit4 [run_sp kit_nx4 {{X1 c b 0 0 npn13G2 Nx=4}}]
    set same [worst_y_difference $given $plain]
    set apart [worst_y_difference $given $kit4]
    puts "  Nx=4 on the view against no Nx: $same, against the kit at Nx 4: $apart"
    list [expr {$same == 0.0}] [expr {$apart > 1e-3}]
} -result {1 1}

test kit-8.10 {ngspice adds the susceptance of Cscp and nothing else} -body {
    set cscp 1.0e-15
    set text [::subrix::kit::patch_device $npn 10 [dict replace $own_table Cscp $cscp] npn13g2_nx10_device]
    set view_path [write_scratch sp_cscp/npn13g2_nx10_device.sp $text]
    set with_cscp [run_sp view_cscp [list ".include $view_path" {X1 c b 0 0 npn13g2_nx10_device}]]
    set without [run_sp view_no_cscp [list ".include [file join $scratch sp_own npn13g2_nx10_device.sp]" \
        {X1 c b 0 0 npn13g2_nx10_device}]]
    set checks {}
    foreach row $with_cscp base $without {
        lassign $row f re11 im11 re12 im12
        lassign $base f0 base_re11 base_im11 base_re12 base_im12
        set scale [expr {hypot($base_re11, $base_im11)}]
        set added [expr {2 * acos(-1) * $f * $cscp}]
        puts "  f $f Hz: added susceptance [expr {$im11 - $base_im11}] S against $added S"
        lappend checks [near [expr {$im11 - $base_im11}] $added 1e-9] \
            [expr {abs($re11 - $base_re11) <= 1e-9 * $scale}] \
            [expr {$re12 == $base_re12 && $im12 == $base_im12}]
    }
    set checks
} -result {1 1 1 1 1 1}

test kit-8.11 {a Rsu at or below the card's rs fails} -body {
    list [failure {::subrix::kit::patch_device $npn 10 [dict replace $own_table Rsu 0.5] view_low}] \
        [failure {::subrix::kit::patch_device $npn 10 [dict replace $own_table Rsu 1.0] view_equal}] \
        [regexp -line -inline {^Rsub .*$} \
            [::subrix::kit::patch_device $npn 10 [dict replace $own_table Rsu 1.001] view_above]]
} -result [list {subrix: Rsu 0.5 is not above the card's rs 1.0, so npn13G2 would need a Rsub of -0.5 ohm} {subrix: Rsu 1.0 is not above the card's rs 1.0, so npn13G2 would need a Rsub of 0 ohm} [list "Rsub s1 bn R = [format %.15g [expr {1.001 - 1.0}]]"]]

test kit-8.12 {a temperature other than 27 C fails as not built} -body {
    list [failure {::subrix::kit::patch_device $npn 10 $own_table view_hot -temperature 125}] \
        [string match {* npn13g2_nx10_device,*} \
            [::subrix::kit::patch_device $npn 10 $own_table npn13g2_nx10_device -temperature 27]]
} -result {{subrix: the device view of npn13G2 is written at 27 C only. At 125 C the extracted cjcp and ps would have to be back-mapped through VBIC's temperature equations, and that back-mapping is not built yet} 1}

test kit-8.13 {values past their limits fail} -body {
    set cases {
        cjs -1e-18 Csu -1e-18 Cscp -1e-18 vds 0 vds -0.1 zs -0.01 Rsu abc cjs Inf
    }
    set results {}
    foreach {key value} $cases {
        lappend results [string match {subrix: *} \
            [failure {::subrix::kit::patch_device $npn 10 [dict replace $own_table $key $value] view_limit}]]
    }
    list $results [string match {* npn13g2_nx10_device,*} \
        [::subrix::kit::patch_device $npn 10 [dict replace $own_table cjs 0 Csu 0 zs 0] npn13g2_nx10_device]]
} -result {{1 1 1 1 1 1 1 1} 1}

test kit-8.14 {a missing value fails} -body {
    failure {::subrix::kit::patch_device $npn 10 [dict remove $own_table Cscp] view_missing}
} -result {subrix: the values for the device view lack Cscp}

test kit-8.15 {a card whose tnom is not the run temperature fails} -body {
    set shifted $npn
    dict set shifted card tnom 25
    failure {::subrix::kit::patch_device $shifted 10 $own_table view_tnom}
} -result {subrix: the card of npn13G2 has tnom 25.0, not the run temperature 27 C}

test kit-8.16 {a bad Nx, name or option fails} -body {
    list [failure {::subrix::kit::patch_device $npn 0 $own_table view_zero}] \
        [failure {::subrix::kit::patch_device $npn {} $own_table view_empty}] \
        [failure {::subrix::kit::patch_device $npn 10 $own_table {bad name}}] \
        [string match {subrix: patch_device: *} \
            [failure {::subrix::kit::patch_device $npn 10 $own_table view_option -nokit 1}]]
} -result {{subrix: Nx '0' for npn13G2 is not a positive number} {subrix: Nx '' for npn13G2 is not a positive number} {subrix: 'bad name' cannot name a subcircuit} 1}

test kit-8.17 {a device view evaluated with an Nx fails} -body {
    set path [file join $scratch view npn13g2_nx10_device.sp]
    set view [::subrix::kit::read_subckt $path npn13g2_nx10_device]
    failure {::subrix::kit::card_values $view 4 $typ_multipliers 27}
} -result {subrix: subcircuit npn13g2_nx10_device has no Nx parameter, so Nx 4 cannot be applied}

test kit-8.18 {a subcircuit that already holds a Cscp fails} -body {
    set path [garbled_subckt with_cscp.lib {^Rt } {{Rt t 0 R = 1e9} {Cscp c bn 1f}}]
    set with_cscp [::subrix::kit::read_subckt $path npn13G2]
    failure {::subrix::kit::patch_device $with_cscp 10 $own_table view_cscp}
} -result {subrix: subcircuit npn13G2 already holds a Cscp}

test kit-8.19 {a subcircuit without the ports c and bn fails} -body {
    set other $npn
    dict set other ports {c b e sub}
    failure {::subrix::kit::patch_device $other 10 $own_table view_ports}
} -result {subrix: subcircuit npn13G2 has no port bn to carry Cscp}

test kit-8.20 {a subcircuit without Csub fails} -body {
    set other $npn
    dict unset other elements Csub
    failure {::subrix::kit::patch_device $other 10 $own_table view_no_csub}
} -result {subrix: subcircuit npn13G2 lacks Rsub or Csub}

test kit-8.21 {a card without tnom fails} -body {
    set other $npn
    dict unset other card tnom
    failure {::subrix::kit::patch_device $other 10 $own_table view_no_tnom}
} -result {subrix: the card of npn13G2 has no tnom}

# Remove the scratch folder
file delete -force $scratch

cleanupTests
