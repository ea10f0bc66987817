.ic v(xdut.ap)=0.95 v(xdut.an)=0.35
.options klu reltol=5e-3 vntol=10u abstol=10n
