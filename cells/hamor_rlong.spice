.subckt hamor_rlong a1 a2 b1 b2 sub
xa1 a1 a_1 sub rppd w=1u l=20u b=0
xa2 a_1 a_2 sub rppd w=1u l=20u b=0
xa3 a_2 a_3 sub rppd w=1u l=20u b=0
xa4 a_3 a_4 sub rppd w=1u l=20u b=0
xa5 a_4 a_5 sub rppd w=1u l=20u b=0
xa6 a_5 a2 sub rppd w=1u l=20u b=0
xb1 b1 b_1 sub rppd w=1u l=20u b=0
xb2 b_1 b_2 sub rppd w=1u l=20u b=0
xb3 b_2 b_3 sub rppd w=1u l=20u b=0
xb4 b_3 b_4 sub rppd w=1u l=20u b=0
xb5 b_4 b_5 sub rppd w=1u l=20u b=0
xb6 b_5 b2 sub rppd w=1u l=20u b=0
xd1 sub sub sub rppd w=1u l=20u b=0
xd2 sub sub sub rppd w=1u l=20u b=0
.ends
