.subckt hamor_pair da db ga gb sa sb well
xa da ga sa well sg13_lv_pmos w=720u l=0.13u ng=144
xb db gb sb well sg13_lv_pmos w=720u l=0.13u ng=144
xd1 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
xd2 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
xd3 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
xd4 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
xd5 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
xd6 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
xd7 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
xd8 well well well well sg13_lv_pmos w=10u l=0.13u ng=2
.ends
