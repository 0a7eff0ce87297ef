tail resistor of hamor_rtail, two rppd segments in series
.lib cornerRES.lib res_typ
v1 a 0 dc 1
x1 a m 0 rppd w=2u l=1.2u b=0
x2 m 0 0 rppd w=2u l=1.2u b=0
.control
op
let resistance = -1 / i(v1)
print resistance
.endc
.end
