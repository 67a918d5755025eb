# ring clocks side by side on the bottom edge
set_io_pin_constraint -pin_names {CKN CKP} -region bottom:* -group -order
