.subckt hamor_pair_hv_pmos da db ga gb sa sb well
xa da ga sa well sg13_hv_pmos w=60u l=0.5u ng=12
xb db gb sb well sg13_hv_pmos w=60u l=0.5u ng=12
xd1 well well well well sg13_hv_pmos w=5u l=0.5u ng=1
xd2 well well well well sg13_hv_pmos w=5u l=0.5u ng=1
.ends
