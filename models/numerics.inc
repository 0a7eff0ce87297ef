.options rshunt=1e14 method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 maxord=2 tnom=125
