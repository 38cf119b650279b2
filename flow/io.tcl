# gusmir_ctrl: pin sides for placement beside the analog macro (flow/config.mk, IO_CONSTRAINTS).
# The analog macro gusmir_channel sits to the west with RST, RSTB, HI, HIB and CMP on its east edge,
# so their controller ends face it, north to south in that order; the host's pins take the others.
# An ordered group fills its edge from the lower end: south to north on the west and east edges.

proc bus {name lsb msb} {
  set pins {}
  for {set i $lsb} {$i <= $msb} {incr i} { lappend pins "$name\[$i\]" }
  return $pins
}

# West: the nets to the analog macro, one group, cmp southmost and rst_int northmost.
set analog {cmp hi_b hi rst_int_b rst_int}
set_io_pin_constraint -region left:* -pin_names $analog
set_io_pin_constraint -group -order -pin_names $analog

# North: clock, reset and mode from the host.
set_io_pin_constraint -region top:* -pin_names [concat clk rst_n [bus mode 0 1]]

# East: the result to the host, code in bit order with its MSB north.
set_io_pin_constraint -region right:* -pin_names [concat [bus code 0 14] range valid ovf]
set_io_pin_constraint -group -order -pin_names [bus code 0 14]
