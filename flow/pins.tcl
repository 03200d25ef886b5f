# Pin placement

# Put the serial clock and the symbol outputs on one edge
# The placer then puts the 16 symbol flops between the clk_ser pin and their own pins,
# which keeps the clock tree and the output wires short enough for the symbol window.
set_io_pin_constraint -pin_names {clk_ser msb* lsb*} -region right:*
