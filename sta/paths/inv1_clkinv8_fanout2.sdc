set_load 0.010 [get_ports out]
set_load 0.001 [get_ports {s1y s3y}]
