* test deck {path} {corner}
{models}
.temp {temp}
{includes}
vsup_vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 1 0)
{instances}
{loads}
{options}
{saves}
.end
