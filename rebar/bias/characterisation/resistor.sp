* resistor {kind} {point} W {w} um L {l} um
* ----------------------------------------------------------------------
* rebar/bias/characterisation/resistor.sp  one straight resistor body
* ----------------------------------------------------------------------
* rebar.bias.characterise fills the fields and writes the deck into its run folder.

.lib cornerRES.lib res_{section}
.temp {temp}
.options reltol=1e-6 abstol=1e-16

* body under test, bulk on ground
* 10 uA puts at most about 30 mV on a body, and the kit's subcircuits leave
* the self-heating of the r3_cmc model off (sw_et=0).
xr1 a 0 0 {kind} w={w}u l={l}u b=0
i1 0 a {current}

.control
* ngspice runs two OpenMP threads unless told otherwise, whatever
* OMP_NUM_THREADS says, and the machine allows one thread per run.
set num_threads=1
set numdgt=12
op
let r = v(a) / {current}
print r
.endc

.end
