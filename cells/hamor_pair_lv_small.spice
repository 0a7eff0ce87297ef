.subckt hamor_pair_lv_small da db ga gb sa sb well
xa da ga sa well sg13_lv_pmos w=32u l=0.13u ng=16
xb db gb sb well sg13_lv_pmos w=32u l=0.13u ng=16
xd1 well well well well sg13_lv_pmos w=4u l=0.13u ng=2
xd2 well well well well sg13_lv_pmos w=4u l=0.13u ng=2
xd3 well well well well sg13_lv_pmos w=4u l=0.13u ng=2
xd4 well well well well sg13_lv_pmos w=4u l=0.13u ng=2
.ends
