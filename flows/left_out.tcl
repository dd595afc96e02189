# Re-measure the models left out of the library

# Cap the processes at make's JOBS
#
# make exports JOBS as SUBRIX_JOBS. An empty or absent value leaves the cap
# at nproc.
if {[info exists ::env(SUBRIX_JOBS)] && $::env(SUBRIX_JOBS) ne {}} {
    set_var jobs $::env(SUBRIX_JOBS)
}

# Take the corner from the command line
set_var kit ihp-sg13g2
set corner [::subrix::flow::take_corner $argv]

# Find the left-out models of the corner
set models [::subrix::commands::pending_models npn13g2 $corner]
if {[llength $models] == 0} {
    puts "subrix: no model of npn13g2 at $corner stands on signoff/pending, so there is nothing to re-measure"
    return
}
puts "subrix: re-measuring left-out models at $corner and Nx [join $models { }]; this gates nothing"

# Characterise them as a library of their own in a separate build folder
set_var pending {}
set_var build build/left_out
define_device npn13g2 -subckt npn13G2 -geometry [list Nx $models]
define_bench cold -vbe 0 -vsc {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} \
    -fstart 1e8 -fstop 1e11 -ppd 20
char_substrate npn13g2 -bench cold -basis y11_jimy12
write_device npn13g2 build/left_out/models
report_substrate npn13g2 build/left_out/report
