set_load 0.1 [get_ports out]
