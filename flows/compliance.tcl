# Compliance flag on the RC ladder and the kit devices

# Set up every geometry of the card at the corner of signoff or the command line
::subrix::flow::prologue -corner $argv -geometries {1 2 3 4 5 6 7 8 9 10}

# Judge the flag on the 64-section ladder and on every geometry
check_compliance npn13g2 -bench cold -sections 64 -r 2e3 -c 20e-15
