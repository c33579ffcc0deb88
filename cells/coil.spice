* coil: lumped 1 nH spiral model
* Magic extracts no inductance, so the coil stays this lumped model.
.subckt coil a b sub
* series branch: 1 nH with Q of 8 at 1.5 GHz
lcoil a mid 1n
rcoil mid b 1.18
* substrate capacitance, each end
ca a sub 25f
cb b sub 25f
.ends coil
