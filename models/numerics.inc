* tnom holds the svaricap's well diode at its stated values, because from ngspice's
* 27 C its junction potential falls below zero at 125 C and the first time point fails;
* every other model of the core states its own reference temperature
.options rshunt=1e14 method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 tnom=125
