set_load 1.0 [get_ports out]
