# Drawn geometry of the npn13G2

namespace eval ::subrix::geometry {
    # Emitter pitch, stepX of the PCell
    variable pitch 1.85

    # TRANS width at Nx = 1, from x = -2.45 to stretchX + 2.45
    variable single_width 4.9

    # TRANS height from y = -(1.98 + we/2) to 2.43 + we/2
    #
    # The PCell swaps le and we before drawing, so here we holds the default
    # emitter length of 0.9 um and not the 0.07 um emitter width. The
    # bipwiny and empolyy offsets are zero at their defaults of 0.1 and 0.18 um.
    variable height 5.31

    # Least and greatest Nx, the PCell's RangeConstraint
    variable least_count 1
    variable greatest_count 10
}

# Read an emitter count
#
# The reader lives in commands.tcl, which loads after this file, so it is
# called only when a geometry proc runs.
proc ::subrix::geometry::emitter_count {what nx} {
    variable least_count
    variable greatest_count
    set count [::subrix::text::decimal_integer "$what: Nx" $nx]
    if {$count < $least_count || $count > $greatest_count} {
        error "subrix: $what: Nx '$nx' is not an integer from $least_count to $greatest_count"
    }
    return $count
}

# Give the TRANS width at an Nx
proc ::subrix::geometry::width {what nx} {
    variable pitch
    variable single_width
    set count [emitter_count $what $nx]
    return [expr {$single_width + $pitch * ($count - 1)}]
}

# Give the TRANS area in um2
proc ::subrix::geometry::area {nx} {
    variable height
    return [expr {$height * [width "geometry area" $nx]}]
}

# Give the TRANS perimeter in um
proc ::subrix::geometry::perimeter {nx} {
    variable height
    return [expr {2.0 * ($height + [width "geometry perimeter" $nx])}]
}
