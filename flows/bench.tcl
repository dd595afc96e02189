# Run-time bench of the extraction

# Cap the processes at make's JOBS
#
# make exports JOBS as SUBRIX_JOBS. An empty or absent value leaves the cap
# at nproc.
if {[info exists ::env(SUBRIX_JOBS)] && $::env(SUBRIX_JOBS) ne {}} {
    set_var jobs $::env(SUBRIX_JOBS)
}

# Take the geometries from the command line
#
# The bench gates nothing. Run it in a fresh build folder, as make bench
# does, so that every deck is simulated once and its time is this run's.
# define_device reads each Nx as a decimal integer, so 010 stops the run
# before any simulation.
set geometries $argv
if {[llength $geometries] == 0} {
    set geometries {1 10}
}

# Set up the run in its own build folder
set_var build build/bench
set_var pending {}
set_var kit ihp-sg13g2
set_var corner typ
set_var temperature 27
define_device npn13g2 -subckt npn13G2 -geometry [list Nx $geometries]
define_bench cold -vbe 0 -vsc {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} \
    -fstart 1e8 -fstop 1e11 -ppd 20

# Extract, report and print the run times
char_substrate npn13g2 -bench cold -basis y11_jimy12
report_substrate npn13g2 build/bench/report
report_run_time npn13g2
