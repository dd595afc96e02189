# Re-measure the models left out of the library

# Set up the corner's left-out models as a library of their own
#
# They run in a separate build folder with no pending list, and a corner
# with no left-out model ends the flow here.
set models [::subrix::flow::prologue -corner $argv -geometries left_out -build build/left_out -pending {}]
if {[llength $models] == 0} {
    return
}

# Characterise, write and report them
char_substrate npn13g2 -bench cold -basis y11_jimy12
write_device npn13g2 build/left_out/models
report_substrate npn13g2 build/left_out/report
