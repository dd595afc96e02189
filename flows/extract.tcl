# Cold-mode substrate extraction of the npn13G2 library

# Set up the configured library at the corner of signoff or the command line
::subrix::flow::prologue -corner $argv

# Extract every geometry of the kit's range, then write and report
#
# The split below needs Nx 1 to 10, so the geometries outside the library
# are extracted too and their views go to the left-out folder.
char_substrate npn13g2 -bench cold -basis y11_jimy12 -also {1 2 3 4 5 6 7 8 9 10}
write_device npn13g2 build/models
write_network npn13g2 build/models
write_table npn13g2 build/models
check_table npn13g2
report_substrate npn13g2 build/report

# Split Ctot into area and perimeter terms and predict the held-out geometries
char_scaling npn13g2 -fit {1 2 4 6 8 10} -predict {3 5 7 9}
report_scaling npn13g2 build/report
