# rsel_off amid the read-select lines, all on one edge, so that the inverter on rsel_off
# and the eight line drivers are placed together
set_io_pin_constraint -group -order -region right:* \
    -pin_names {rsel_b[0] rsel_b[1] rsel_b[2] rsel_b[3] rsel_off rsel_b[4] rsel_b[5] rsel_b[6] rsel_b[7]}
