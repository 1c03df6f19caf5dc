# Sequencer pin placement

# Bring every signal pin out on the lower edge, which faces the macro's wiring channel
set_io_pin_constraint -pin_names {clk en bias_en ldo_en bypass ready} -region bottom:*
