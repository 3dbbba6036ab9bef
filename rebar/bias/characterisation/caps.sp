* caps {device} {point} L {l} um
* ----------------------------------------------------------------------
* rebar/bias/characterisation/caps.sp  gate and drain junction capacitance
* ----------------------------------------------------------------------
* rebar.bias.characterise fills the fields and writes the deck into its run folder.

.lib cornerMOShv.lib mos_{process}
.temp {temp}
.options reltol=1e-6 abstol=1e-16

* gate in saturation, bulk on source
* The gate source is the only one with an ac part, so its current is
* j omega cgg, overlap and fringe included. The PSP instance's own cgg leaves
* those out (58.6 fF against 67.1 fF at W 10 um L 2 um and VGS 1 V), so it
* is not read.
xg dg gg 0 0 {device} w={w}u l={l}u ng=1
vdg dg 0 dc {vds_cgg} ac 0
vgg gg 0 dc {vgs_cgg} ac 1

* drain junction, device off
* as=0 ad=0 leave the drain area and perimeter to the kit's subcircuit. The
* bulk has its own source, which carries the junction current and the small
* drain to bulk coupling of the off channel, and nothing from the gate.
xd dd 0 0 bd {device} w={w}u l={l}u ng=1 as=0 ad=0
vdd dd 0 dc {vds_cdb} ac 1
vbd bd 0 0

.control
* ngspice runs two OpenMP threads unless told otherwise, whatever
* OMP_NUM_THREADS says, and the machine allows one thread per run.
set num_threads=1
set numdgt=12
ac lin 1 {frequency} {frequency}
let cgg = imag(-i(vgg)) / (2 * pi * {frequency})
let cdb = imag(i(vbd)) / (2 * pi * {frequency})
print cgg
print cdb
.endc

.end
