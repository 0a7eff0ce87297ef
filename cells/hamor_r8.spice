.subckt hamor_r8 a1 a2 b1 b2 c1 c2 d1 d2 e1 e2 f1 f2 g1 g2 h1 h2 sub
xa1 a1 a_1 sub rppd w=0.5u l=1u b=0
xa2 a_1 a2 sub rppd w=0.5u l=1u b=0
xb1 b1 b_1 sub rppd w=0.5u l=1u b=0
xb2 b_1 b2 sub rppd w=0.5u l=1u b=0
xc1 c1 c_1 sub rppd w=0.5u l=1u b=0
xc2 c_1 c2 sub rppd w=0.5u l=1u b=0
xd1 d1 d_1 sub rppd w=0.5u l=1u b=0
xd2 d_1 d2 sub rppd w=0.5u l=1u b=0
xe1 e1 e_1 sub rppd w=0.5u l=1u b=0
xe2 e_1 e2 sub rppd w=0.5u l=1u b=0
xf1 f1 f_1 sub rppd w=0.5u l=1u b=0
xf2 f_1 f2 sub rppd w=0.5u l=1u b=0
xg1 g1 g_1 sub rppd w=0.5u l=1u b=0
xg2 g_1 g2 sub rppd w=0.5u l=1u b=0
xh1 h1 h_1 sub rppd w=0.5u l=1u b=0
xh2 h_1 h2 sub rppd w=0.5u l=1u b=0
xdummy1 sub sub sub rppd w=0.5u l=1u b=0
xdummy2 sub sub sub rppd w=0.5u l=1u b=0
.ends
