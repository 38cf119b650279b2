# gusmir_ctrl's pin sides: the nets to the analog macro on the west edge, north to south (doc/pins.md).

proc bus {name lsb msb} {
  set pins {}
  for {set i $lsb} {$i <= $msb} {incr i} { lappend pins "$name\[$i\]" }
  return $pins
}

# West: the nets to the analog macro, one ordered group; the flow fills an edge from its lower end,
# so cmp comes first (southmost) and pre last (northmost, as the analog macro's PRE lies north of RST).
set analog {cmp hi_b hi rst_int_b rst_int pre}
set_io_pin_constraint -region left:* -pin_names $analog
set_io_pin_constraint -group -order -pin_names $analog

# North: clock, reset and mode from the host.
set_io_pin_constraint -region top:* -pin_names [concat clk rst_n [bus mode 0 1]]

# East: the result to the host, code in bit order with its MSB north.
set_io_pin_constraint -region right:* -pin_names [concat [bus code 0 14] range valid ovf]
set_io_pin_constraint -group -order -pin_names [bus code 0 14]
