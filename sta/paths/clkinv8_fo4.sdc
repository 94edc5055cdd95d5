set_load 0 [get_ports out]
set_load 0.001 [get_ports {s1ay s1by s1cy s2ay s2by s2cy s3ay s3by s3cy s4ay s4by s4cy s4dy}]
