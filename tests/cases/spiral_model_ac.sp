inductor3 alone, differential impedance from LA to LB with LC on ground
.lib cornerMOSlv.lib mos_tt
.include ../../models/inductor3.lib
x1 la lb 0 inductor3
i1 lb la dc 0 ac 1
.control
set num_threads=1

* stated q at a low frequency and at 1.82 GHz
ac lin 1 10e6 10e6
echo run low
print imag(v(la) - v(lb)) / (2 * pi * frequency) real(v(la) - v(lb))
ac lin 1 1.82e9 1.82e9
echo run high
print imag(v(la) - v(lb)) / (2 * pi * frequency) imag(v(la) - v(lb)) / real(v(la) - v(lb))

* the coil at 80 % of its stated q
alterparam coil_q_scale = 0.8
reset
ac lin 1 1.82e9 1.82e9
echo run scaled
print imag(v(la) - v(lb)) / (2 * pi * frequency) imag(v(la) - v(lb)) / real(v(la) - v(lb))

* stated q at 125 C
alterparam coil_q_scale = 1
reset
option temp=125
ac lin 1 10e6 10e6
echo run hot
print imag(v(la) - v(lb)) / (2 * pi * frequency) real(v(la) - v(lb))
.endc
.end
