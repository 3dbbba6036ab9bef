* mos {device} {point} L {l} um
* ----------------------------------------------------------------------
* rebar/bias/characterisation/mos.sp  transfer sweeps of one device
* ----------------------------------------------------------------------
* rebar.bias.characterise fills the fields and writes the deck into its run folder.

.lib cornerMOShv.lib mos_{process}
.temp {temp}

* The default reltol leaves weak-inversion currents 0.15 % off, which is too
* coarse for gm/ID and for the 1 % steps that give gds. At reltol 1e-6 the
* currents agree with a run at 1e-7 within 1e-6, and abstol 1e-18 stalls.
.options reltol=1e-6 abstol=1e-16

* device under test
* The bulk has its own 0 V source, so i(vs) is the channel current without
* the drain junction leakage.
xm1 d g s b {device} w={w}u l={l}u ng=1
vd d 0 {vds_saturation}
vg g 0 0
vs s 0 0
vb b 0 0

.control
* ngspice runs two OpenMP threads unless told otherwise, whatever
* OMP_NUM_THREADS says, and the machine allows one thread per run.
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturation
dc vg 0 {vgs_stop} {vgs_step}
wrdata saturation.dat i(vs)

* Early voltage
alter vd dc = {vds_early_low}
dc vg 0 {vgs_stop} {vgs_step}
wrdata early_low.dat i(vs)

alter vd dc = {vds_early}
dc vg 0 {vgs_stop} {vgs_step}
wrdata early.dat i(vs)

alter vd dc = {vds_early_high}
dc vg 0 {vgs_stop} {vgs_step}
wrdata early_high.dat i(vs)
.endc

.end
