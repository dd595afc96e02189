# Run-time bench of the extraction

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

# Set up the run at typ in its own build folder
::subrix::flow::prologue -geometries $geometries -build build/bench -pending {}

# Extract, report and print the run times
char_substrate npn13g2 -bench cold -basis y11_jimy12
report_substrate npn13g2 build/bench/report
report_run_time npn13g2
