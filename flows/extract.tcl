# Cold-mode substrate extraction of the npn13G2 library

# Cap the processes at make's JOBS
#
# make exports JOBS as SUBRIX_JOBS. An empty or absent value leaves the cap
# at nproc.
if {[info exists ::env(SUBRIX_JOBS)] && $::env(SUBRIX_JOBS) ne {}} {
    set_var jobs $::env(SUBRIX_JOBS)
}

# Read the configured library
set configuration signoff/subrix.toml
set geometries [::subrix::commands::library_geometries $configuration]

# Take the corner from signoff or from the command line
set_var kit ihp-sg13g2
::subrix::flow::take_corner $argv

# Set up the run
define_device npn13g2 -subckt npn13G2 -geometry [list Nx $geometries]
define_bench cold -vbe 0 -vsc {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} \
    -fstart 1e8 -fstop 1e11 -ppd 20

# Extract every geometry of the kit's range, then write and report
#
# The split below needs Nx 1 to 10, so the geometries outside the library
# are extracted too and their views go to the left-out folder.
char_substrate npn13g2 -bench cold -basis y11_jimy12 -also {1 2 3 4 5 6 7 8 9 10}
write_device npn13g2 build/models
report_substrate npn13g2 build/report

# Split Ctot into area and perimeter terms and predict the held-out geometries
char_scaling npn13g2 -fit {1 2 4 6 8 10} -predict {3 5 7 9}
report_scaling npn13g2 build/report
