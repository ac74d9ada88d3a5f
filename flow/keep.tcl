# Loop outcome nets kept through the flow

# Buffer removal at the floorplan would merge them into the nets of their
# drivers, and the routed design would no longer show the three outcomes.
set outcomes [get_nets -quiet {loop.rise[*] loop.hold[*] loop.fall[*]}]
if {[llength $outcomes] != 105} {
    error "synthesis left [llength $outcomes] of the 105 loop outcome nets"
}
set_dont_touch $outcomes
