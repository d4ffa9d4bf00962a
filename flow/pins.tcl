# VOTE PINS
# The demux slots and the proportional outputs share the left edge, prop_up and prop_dn at the
# middle, so that the vote from the pins to its flops stays short.
set vote_pins {}
foreach slot {0 1 2 3} {
    lappend vote_pins "data_in\[$slot\]" "edge_in\[$slot\]"
}
lappend vote_pins prop_up prop_dn
foreach slot {4 5 6 7} {
    lappend vote_pins "data_in\[$slot\]" "edge_in\[$slot\]"
}
set_io_pin_constraint -group -order -region left:* -pin_names $vote_pins
