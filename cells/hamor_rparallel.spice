.subckt hamor_rparallel a1 a2 b1 b2 c1 c2 sub
xa a1 a2 sub rppd w=1u l=4u b=0 m=2
xb b1 b2 sub rppd w=1u l=4u b=0 m=2
xc c1 c2 sub rppd w=1u l=4u b=0 m=2
xd1 sub sub sub rppd w=1u l=4u b=0
xd2 sub sub sub rppd w=1u l=4u b=0
xd3 sub sub sub rppd w=1u l=4u b=0
xd4 sub sub sub rppd w=1u l=4u b=0
.ends
