inductor3 with coil_q_scale set before the include, then with alterparam
.param coil_q_scale = 0.8
.include ../../models/inductor3.lib
x1 la lb 0 inductor3
i1 lb la dc 0 ac 1
.control
set num_threads=1
ac lin 1 1.82e9 1.82e9
echo run before
print imag(v(la) - v(lb)) / real(v(la) - v(lb))
alterparam coil_q_scale = 0.8
ac lin 1 1.82e9 1.82e9
echo run unreset
print imag(v(la) - v(lb)) / real(v(la) - v(lb))
reset
ac lin 1 1.82e9 1.82e9
echo run reset
print imag(v(la) - v(lb)) / real(v(la) - v(lb))
.endc
.end
