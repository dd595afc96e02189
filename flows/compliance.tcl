# Compliance flag on the RC ladder and the kit devices

# Cap the processes at make's JOBS
#
# make exports JOBS as SUBRIX_JOBS. An empty or absent value leaves the cap
# at nproc.
if {[info exists ::env(SUBRIX_JOBS)] && $::env(SUBRIX_JOBS) ne {}} {
    set_var jobs $::env(SUBRIX_JOBS)
}

# Take the corner from signoff or from the command line
set_var kit ihp-sg13g2
::subrix::flow::take_corner $argv

# Set up the run
define_device npn13g2 -subckt npn13G2 -geometry {Nx {1 2 3 4 5 6 7 8 9 10}}
define_bench cold -vbe 0 -vsc {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} \
    -fstart 1e8 -fstop 1e11 -ppd 20

# Judge the flag on the 64-section ladder and on every geometry
check_compliance npn13g2 -bench cold -sections 64 -r 2e3 -c 20e-15
